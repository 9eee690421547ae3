bench sensor alone
vtop top 0 0
rtop top 0 1k
.op
.end
