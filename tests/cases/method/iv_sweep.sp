* besig test: drain current against gate voltage at |vds| = vdd
.lib '<<models>>' mos_tt
.temp 25
vd d 0 <<vds>>
vg g 0 0
x1 d g 0 0 <<model>> w=<<width>> l=0.13u ng=1
.control
set noaskquit
foreach v 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
  alter vg dc = <<sign>>*$v
  op
  echo "besig vgs=$v id=$&i(vd)"
  destroy all
end
quit
.endc
.end
