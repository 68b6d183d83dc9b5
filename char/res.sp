res_xhigh_po resistance of each width at several lengths and temperatures
@models@
.param idesign=@current@ level=@level@ len=1

* each width carries the design current down from the core's common level
@instances@

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
* print keeps ten digits, as a fit of microvolts needs
set numdgt=10
let l = 0
foreach length @lengths@
  alterparam len = $length
  reset
  let t = 0
  foreach celsius @temps@
    option temp = $celsius
    op
    foreach width @widths@
      let r_{$width}_{$&l}_{$&t} = (v(top_$width) - v(bottom_$width)) / @current@
      print r_{$width}_{$&l}_{$&t}
    end
    let t = t + 1
  end
  let l = l + 1
end
.endc
.end
