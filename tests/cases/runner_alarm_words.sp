amplifier offset error bench, nothing failed and nothing not found
vin in 0 dc 1.8
r1 in out 3k
r2 out 0 1k
.control
op
echo "offset error budget: no trim step failed"
echo "trim code not found in this bench, fatal only on silicon"
echo "could not be simpler, no such amplifier, singular matrix not checked"
let vout = v(out)
print vout
.endc
.end
