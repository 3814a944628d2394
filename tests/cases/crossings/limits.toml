[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "zt_150"
figure = "zt.ratio_150"
min = 0.8
max = 1.2

[[spec]]
name = "zt_600"
figure = "zt.ratio_600"
min = 0.8
max = 1.2

[[spec]]
name = "ratio_600_150"
figure = "bank.ratio_600_150"
min = 3.9
max = 4.1

[[spec]]
name = "level_150"
figure = "ringdown.level_err_150_mv"
min = -15
max = 15

[[spec]]
name = "level_300"
figure = "ringdown.level_err_300_mv"
min = -15
max = 15

[[spec]]
name = "level_600"
figure = "ringdown.level_err_600_mv"
min = -15
max = 15

[[spec]]
name = "level_mc_150"
figure = "ringdown.level_err_150_mv"
unit = "mV"
min = -15
max = 15
samples = 4
statistic = "3sigma"

[[spec]]
name = "level_mc_300"
figure = "ringdown.level_err_300_mv"
unit = "mV"
min = -15
max = 15
samples = 4
statistic = "3sigma"

[[spec]]
name = "level_mc_600"
figure = "ringdown.level_err_600_mv"
unit = "mV"
min = -15
max = 15
samples = 4
statistic = "3sigma"
