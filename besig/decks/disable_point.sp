alter @vin[pulse] = [ <<v0>> <<v1>> <<start>> <<ramp>> <<ramp>> <<width>> <<period>> ]
tran <<step>> <<stop>>
<<measure>>
destroy all
