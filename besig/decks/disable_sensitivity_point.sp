alter @vin[pulse] = [ <<v0>> <<v1>> <<start>> <<ramp>> <<ramp>> <<width>> <<period>> ]
tran <<step>> <<stop>> 0 <<largest_step>>
<<measure>>
destroy all
foreach source <<sources>>
  foreach shift <<shifts>>
    alter $source dc = $shift
    tran <<step>> <<stop>> 0 <<largest_step>>
<<shifted_measure>>
    destroy all
  end
  alter $source dc = 0
end
