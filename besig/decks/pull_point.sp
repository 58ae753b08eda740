alter @vin[pulse] = [ <<v0>> <<v1>> <<start>> <<ramp>> <<ramp>> <<width>> <<period>> ]
tran <<step>> <<stop>>
meas tran driven find v(<<output>>) at=<<before>>
let moved = driven + <<move>>
meas tran delay trig v(<<input>>) val=<<input_level>> <<input_edge>>=1 targ v(<<output>>) val=$&moved cross=1
echo "besig point=<<key>> source=none shift=0 delay=$&delay driven=$&driven"
destroy all
