* besig drain current against gate voltage: <<title>>
.lib '<<models>>' <<section>>
.temp <<temp>>
vd d 0 <<vds>>
vg g 0 0
x1 d g 0 0 <<model>> w=<<width>> l=<<length>> ng=1
.control
set noaskquit
foreach v <<levels>>
  alter vg dc = <<sign>>*$v
  op
  echo "besig vgs=$v id=$&i(vd)"
  destroy all
end
quit
.endc
.end
