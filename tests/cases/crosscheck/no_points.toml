# a sizing whose figures were never written, so it holds no point tables
configuration = "wsn-0v6-fbb"

[run]
trial = 94
