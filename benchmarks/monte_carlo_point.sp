alter cload = <<load>>
alter @vin[pulse] = [ <<v0>> <<v1>> <<start>> <<ramp>> <<ramp>> <<width>> <<period>> ]
<<draws>>
let sample = 0
while sample < <<count>>
  foreach device <<devices>>
    let draw = draw_$device
    let shift = draw[sample]
    alter v_dvt_$device dc = $&shift
  end
  tran <<step>> <<stop>> 0 <<largest_step>>
  meas tran delay trig v(<<input>>) val=<<input_level>> <<input_edge>>=1 targ v(<<output>>) val=<<output_level>> <<output_edge>>=1
  meas tran slew trig v(<<output>>) val=<<slew_first>> <<output_edge>>=1 targ v(<<output>>) val=<<slew_second>> <<output_edge>>=1
  echo "besig point=<<key>> sample=$&sample delay=$&delay slew=$&slew"
  destroy all
  let sample = sample + 1
end
foreach device <<devices>>
  alter v_dvt_$device dc = 0
end
