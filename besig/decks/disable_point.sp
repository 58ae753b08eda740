alter @vin[pulse] = [ <<v0>> <<v1>> <<start>> <<ramp>> <<ramp>> <<width>> <<period>> ]
tran <<step>> <<stop>> 0 <<largest_step>>
<<measure>>
destroy all
