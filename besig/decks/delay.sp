* besig delay and slew bench: <<title>>
.lib '<<models>>' <<section>>
.temp <<temp>>
<<options>>
vdd vdd 0 <<vdd>>
vss vss 0 0
<<stimulus>>
<<dut>>
cload <<output>> 0 1f
.control
set noaskquit
<<points>>
quit
.endc
.end
