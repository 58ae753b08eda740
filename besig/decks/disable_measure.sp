meas tran driven find i(vhold) at=<<before>>
meas tran input_time when v(<<input>>)=<<input_level>> <<input_edge>>=1
let share = i(vhold) / driven
let count = length(time)
let early = share[0, count - 2]
let late = share[1, count - 2 + 1]
let span = time[1, count - 2 + 1] - time[0, count - 2]
let level = <<end_fraction>>
let over = (early - level) / (early - late + (early eq late))
let above = span * ((early gt level) * (late gt level) + (early gt level) * (late le level) * over + (early le level) * (late gt level) * (1 - over))
let end_time = mean(above) * length(above)
let level = <<first_fraction>>
let over = (early - level) / (early - late + (early eq late))
let above = span * ((early gt level) * (late gt level) + (early gt level) * (late le level) * over + (early le level) * (late gt level) * (1 - over))
let first_time = mean(above) * length(above)
let level = <<second_fraction>>
let over = (early - level) / (early - late + (early eq late))
let above = span * ((early gt level) * (late gt level) + (early gt level) * (late le level) * over + (early le level) * (late gt level) * (1 - over))
let second_time = mean(above) * length(above)
let delay = end_time - input_time
let slew = second_time - first_time
let final = share[count - 1]
echo "besig point=<<key>> source=<<source>> shift=<<shift>> delay=$&delay slew=$&slew driven=$&driven final=$&final"
