res_xhigh_po resistance of each width at several lengths, temperatures and levels
@models@
.param idesign=@current@ level=@level@ len=1

* each width carries the design current down to its foot, which sits at the level. the card sets the
* body's substrate factor from the second terminal alone, so the foot is that terminal as in the core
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
      let r_{$width}_{$&l}_{$&t} = (v(top_$width) - v(foot_$width)) / @current@
      print r_{$width}_{$&l}_{$&t}
    end
    let t = t + 1
  end
  let l = l + 1
end

* the foot at each level, at the reference temperature
alterparam len = @level_length@
option temp = 27
* the count lives in the constants plot, which every later op plot can see
setplot const
let n = 0
foreach volts @levels@
  alterparam level = $volts
  reset
  op
  foreach width @widths@
    let r_{$width}_v{$&n} = (v(top_$width) - v(foot_$width)) / @current@
    print r_{$width}_v{$&n}
  end
  let n = n + 1
end
.endc
.end
