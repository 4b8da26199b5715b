* trim_divider: resistive divider for the trim bench's simulator pipe
v1 top 0 1.0
r1 top mid 3k
r2 mid 0 1k
.end
