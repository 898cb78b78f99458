# point tables cut off in the middle of a line
[point.tt]
s21_db = 15.20286
nf_db = 
