* besig current-step capacitance bench: <<title>>
.lib '<<models>>' <<section>>
.temp <<temp>>
vdd vdd 0 <<vdd>>
vss vss 0 0
<<held>>
iin 0 <<pin>> pwl(0 0 <<edge>> <<current>>)
.ic v(<<pin>>)=<<from>>
<<dut>>
.control
set noaskquit
tran <<step>> <<stop>>
meas tran reach when v(<<pin>>)=<<to>> cross=1
echo "besig pin=<<pin>> state=<<state>> direction=<<direction>> reach=$&reach"
quit
.endc
.end
