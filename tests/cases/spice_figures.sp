* divider with its figures marked
v1 in 0 1.2
r1 in mid 1k
r2 mid 0 3k
.control
op
let ratio = v(mid)/v(in)
print v(mid)
echo "figure ratio = $&ratio"
.endc
.end
