alter @vin[pulse] = [ <<v0>> <<v1>> <<start>> <<ramp>> <<ramp>> <<width>> <<period>> ]
tran <<step>> <<stop>>
meas tran driven find i(vhold) at=<<before>>
let end_level = <<end_fraction>> * driven
let first_level = <<first_fraction>> * driven
let second_level = <<second_fraction>> * driven
meas tran delay trig v(<<input>>) val=<<input_level>> <<input_edge>>=1 targ i(vhold) val=$&end_level cross=last
meas tran slew trig i(vhold) val=$&first_level cross=last targ i(vhold) val=$&second_level cross=last
echo "besig point=<<key>> source=none shift=0 delay=$&delay slew=$&slew driven=$&driven"
destroy all
foreach source <<sources>>
  foreach shift <<shifts>>
    alter $source dc = $shift
    tran <<step>> <<stop>>
    meas tran driven find i(vhold) at=<<before>>
    let end_level = <<end_fraction>> * driven
    let first_level = <<first_fraction>> * driven
    let second_level = <<second_fraction>> * driven
    meas tran delay trig v(<<input>>) val=<<input_level>> <<input_edge>>=1 targ i(vhold) val=$&end_level cross=last
    meas tran slew trig i(vhold) val=$&first_level cross=last targ i(vhold) val=$&second_level cross=last
    echo "besig point=<<key>> source=$source shift=$shift delay=$&delay slew=$&slew driven=$&driven"
    destroy all
  end
  alter $source dc = 0
end
