alter cload = <<load>>
alter @vin[pulse] = [ <<v0>> <<v1>> <<start>> <<ramp>> <<ramp>> <<width>> <<period>> ]
tran <<step>> <<stop>> 0 <<largest_step>>
meas tran delay trig v(<<input>>) val=<<input_level>> <<input_edge>>=1 targ v(<<output>>) val=<<output_level>> <<output_edge>>=1
meas tran slew trig v(<<output>>) val=<<slew_first>> <<output_edge>>=1 targ v(<<output>>) val=<<slew_second>> <<output_edge>>=1
echo "besig point=<<key>> source=none shift=0 delay=$&delay slew=$&slew"
destroy all
