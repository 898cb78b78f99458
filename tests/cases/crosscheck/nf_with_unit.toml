# point tables of a sizing whose slow_cold noise figure is text
[point.tt]
s21_db = 15.20286
nf_db = 3.576726
mu_min = 1.054226

[point.slow_cold]
s21_db = 14.37943
nf_db = "3.05 dB"
mu_min = 1.053475

[point.fast_hot]
s21_db = 15.95381
nf_db = 3.983874
mu_min = 1.056128
