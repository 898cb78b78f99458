# point tables of a sizing whose tt table carries the slow_cold figures
[point.tt]
s21_db = 14.37943
nf_db = 3.052741
mu_min = 1.053475

[point.slow_cold]
s21_db = 14.37943
nf_db = 3.052741
mu_min = 1.053475

[point.fast_hot]
s21_db = 15.95381
nf_db = 3.983874
mu_min = 1.056128
