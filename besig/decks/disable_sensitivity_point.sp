foreach source <<sources>>
  foreach shift <<shifts>>
    alter $source dc = $shift
    tran <<step>> <<stop>>
    meas tran driven find i(vhold) at=<<before>>
    let held = i(vhold)[length(time) - 1]
    meas tran input_time when v(<<input>>)=<<input_level>> <<input_edge>>=1
    let share = i(vhold) / driven
    let above = (share - <<end_fraction>>) / <<band>> + 0.5
    let above = above * (above gt 0) * (above lt 1) + (above ge 1)
    meas tran end_time integ above from=<<before>> to=<<stop>>
    let above = (share - <<first_fraction>>) / <<band>> + 0.5
    let above = above * (above gt 0) * (above lt 1) + (above ge 1)
    meas tran first_time integ above from=<<before>> to=<<stop>>
    let above = (share - <<second_fraction>>) / <<band>> + 0.5
    let above = above * (above gt 0) * (above lt 1) + (above ge 1)
    meas tran second_time integ above from=<<before>> to=<<stop>>
    let delay = <<before>> + end_time - input_time
    let slew = second_time - first_time
    let final = held / driven
    echo "besig point=<<key>> source=$source shift=$shift delay=$&delay slew=$&slew driven=$&driven final=$&final"
    destroy all
  end
  alter $source dc = 0
end
