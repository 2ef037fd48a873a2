[comparator.tt]
k1_mean_mv = 2.5
k1_worst_mv = 10.0
k15_mean_mv = -2.0
k15_worst_mv = 7.5

[comparator.ss]
k1_mean_mv = 2.6
k1_worst_mv = 10.5
k15_mean_mv = -2.1
k15_worst_mv = 7.8

[offset]
decks = ["benches/offset.sp"]

[offset.compared]
k1_over_pred = "V/V"
k15_over_pred = "V/V"
k1_worst_mv = "mV"
k15_worst_mv = "mV"

[offset.statistics.k1_over_pred]
statistic = "sigma"
of = "k1_over_pred"

[offset.statistics.k15_over_pred]
statistic = "sigma"
of = "k15_over_pred"

[offset.statistics.k1_worst_mv]
statistic = "worst"
of = "k1_mv"

[offset.statistics.k15_worst_mv]
statistic = "worst"
of = "k15_mv"

[offset.sources]
k1_worst_mv = "comparator.k1_worst_mv"
k15_worst_mv = "comparator.k15_worst_mv"

[offset.tt]
k1_sigma_mv = 2.0
k1_over_pred = 1.0
k1_worst_mv = 10.0
k15_sigma_mv = 1.5
k15_over_pred = 1.0
k15_worst_mv = 7.5

[offset.ss]
k1_sigma_mv = 2.1
k1_over_pred = 1.0
k1_worst_mv = 10.5
k15_sigma_mv = 1.6
k15_over_pred = 1.0
k15_worst_mv = 7.8
