* besig pin capacitance bench: <<title>>
.lib '<<models>>' <<section>>
.temp <<temp>>
vdd vdd 0 <<vdd>>
vss vss 0 0
<<stimulus>>
<<dut>>
cload <<output>> 0 <<load>>
.control
set noaskquit
tran <<step>> <<stop>>
meas tran qrise integ i(vin) from=<<rise_from>> to=<<rise_to>>
meas tran qfall integ i(vin) from=<<fall_from>> to=<<fall_to>>
echo "besig pin=<<pin>> qrise=$&qrise qfall=$&qfall"
quit
.endc
.end
