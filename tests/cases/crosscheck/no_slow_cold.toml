# point tables of a sizing without its slow_cold table
[point.tt]
s21_db = 15.20286
nf_db = 3.576726
mu_min = 1.054226

[point.fast_hot]
s21_db = 15.95381
nf_db = 3.983874
mu_min = 1.056128
