bandgap box temperature coefficient of vref over -40 to 125 C
xdut vdd 0 vref bandgap
vsupply vdd 0 {vdd}
cload vref 0 1p

* each temperature's point is the end of a sweep of the supply from zero, each step solved from
* the last. a temperature sweep from a nodeset failed its first newton steps at every cold corner,
* and gmin stepping found a root at 855 v in the schematic at tt. the start-up leaves the block no
* zero state on the way. a loop of supply sweeps at temperatures set by 'option temp' left the
* PNPs of the extracted block at another temperature and ended at 1.45 v at ss_cold
.dc vsupply 0 {vdd} 0.02 temp -40 125 5

* the default reltol lets vref wander by about 1 mv
.options reltol=1e-6

.control
set numdgt=10
run
let points = 34
let total = length(v(vdd))
let inner = floor(total / points + 0.5)
let off = 0
if inner * points <> total
  echo tc: the sweep has $&total points, not $&points sweeps of the supply
  let off = off + 1
end
let values = vector(points)
let drop_a = vector(points)
let drop_b = vector(points)
let k = 0
while k < points
  let last = (k + 1) * inner - 1
  if abs(v(vdd)[last] - @vsupply[dc]) > 1e-6
    echo tc: the supply sweep at point $&k ends off the supply
    let off = off + 1
  end
  let values[k] = v(vref)[last]
  let drop_a[k] = v(vref)[last] - v(xdut.va)[last]
  let drop_b[k] = v(vref)[last] - v(xdut.vb)[last]
  let k = k + 1
end

* every point on the working point: vref in its window, no step over 1% from the last point,
* and the branch currents, as drops across the equal R2a and R2b, within 5% of each other
let k = 0
while k < points
  let here = values[k]
  if here < 1.0 or here > 1.4
    echo tc: point $&k vref $&here V is outside 1.0 to 1.4 V
    let off = off + 1
  end
  if k > 0
    if abs(values[k] - values[k-1]) > 0.01 * values[k-1]
      echo tc: vref steps at point $&k
      let off = off + 1
    end
  end
  if abs(drop_a[k] - drop_b[k]) > 0.05 * (drop_a[k] + drop_b[k]) / 2
    echo tc: branch currents differ by more than 5% at point $&k
    let off = off + 1
  end
  let k = k + 1
end

if length(values) <> points
  echo tc: $&points points were asked for and the sweep holds a different count
  let off = off + 1
end
let tc_ppm = 1e6 * (vecmax(values) - vecmin(values)) / (mean(values) * 165)

* a sweep off the working point prints a figure that no limit passes
if off > 0
  echo tc: $&off points are off the working point
  let tc_ppm = 1e6
end
print tc_ppm
.endc
.end
