* besig delay and slew bench: <<title>>
.lib '<<models>>' <<section>>
.temp <<temp>>
<<options>>
vdd vdd 0 <<vdd>>
vss vss 0 0
<<stimulus>>
<<dut>>
<<output_load>>
<<initial>>
.control
set noaskquit
<<points>>
quit
.endc
.end
