* besig off-state capacitance bench: <<title>>
.lib '<<models>>' <<section>>
.temp <<temp>>
vdd vdd 0 <<vdd>>
vss vss 0 0
<<held>>
vin <<pin>> 0 pulse(0 <<vdd>> <<start>> <<ramp>> <<ramp>> 1 2)
<<dut>>
.control
set noaskquit
tran <<step>> <<stop>>
meas tran qrise integ i(vin) from=0 to=<<stop>>
echo "besig pin=<<pin>> state=<<state>> edge=rise charge=$&qrise"
destroy all
alter @vin[pulse] = [ <<vdd>> 0 <<start>> <<ramp>> <<ramp>> 1 2 ]
tran <<step>> <<stop>>
meas tran qfall integ i(vin) from=0 to=<<stop>>
echo "besig pin=<<pin>> state=<<state>> edge=fall charge=$&qfall"
quit
.endc
.end
