divider behind a valueless ammeter, echoing a variable that is not there
vin in 0 dc 1.8
vammeter in a
r1 a out 3k
r2 out 0 1k
.control
op
echo "vout = $&nothere"
.endc
.end
