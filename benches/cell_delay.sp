hipspan cell delay: one delay cell between a driver stage and its next stage, lowest and highest codes

vdd vdd 0 {vdd}

* the bench bias's code switches through 1k, as from the dacs' input inverters, first at the lowest code
* (coarse 0, fine 0)
vdac_on src_dac_on 0 {vdd}
vdac_off src_dac_off 0 0
rdac_on src_dac_on dac_on 1k
rdac_off src_dac_off dac_off 1k

* bias made in the bench from kit devices, at the sizes of hs_bias and both dacs, so that the tails
* carry the lowest and highest code's currents of the corner
.include $ROOT/benches/bench_bias.spice

* driver input between the supply and vbp, the swing of a ring stage, with 50 ps edges
vstep step 0 pwl(0 0 1n 0 1.05n 1 3.5n 1 3.55n 0 6n 0 6.05n 1 8.5n 1 8.55n 0)
bdrive_p drive_p 0 v = v(vbp) + (v(vdd) - v(vbp))*v(step)
bdrive_n drive_n 0 v = v(vdd) - (v(vdd) - v(vbp))*v(step)

* driver, cell and its next stage
xdriver drive_p drive_n vcn vfn vbp in_p in_n vdd 0 hs_delay_cell
xcell in_p in_n vcn vfn vbp out_p out_n vdd 0 hs_delay_cell
xnext out_p out_n vcn vfn vbp next_p next_n vdd 0 hs_delay_cell

.control
set num_threads=1
let vs = @vdd[dc]
let delay = vector(2)
let failed = 0

* code 0 (coarse 0, fine 0), then the highest (coarse 63, fine 255)
let run = 0
while run lt 2
  if run eq 1
    alter vdac_on dc = 0
    alter vdac_off dc = vs
  end
  tran 1p 9n 0 5p

  * second input edge (falling near 3.5 ns) and third (rising near 6 ns), after the first has set the stages
  let din = v(in_p) - v(in_n)
  let dout = v(out_p) - v(out_n)
  meas tran in_fall when din=0 fall=1
  meas tran out_fall when dout=0 fall=1
  meas tran in_rise when din=0 rise=2
  meas tran out_rise when dout=0 rise=2
  if (in_fall gt 3.4e-9) and (in_rise gt 5.9e-9) and (out_fall gt in_fall) and (out_rise gt in_rise) and (out_rise lt 8.4e-9)
    let delay[run] = 1e12*((out_fall - in_fall) + (out_rise - in_rise))/2
  else
    echo "cell_delay: no clean edge in run $&run"
    let failed = failed + 1
  end
  let swing = vecmax(dout) - vecmin(dout)
  echo "run $&run: differential output swing $&swing V"
  destroy all
  let run = run + 1
end

if failed eq 0
  let low = delay[0]
  let high = delay[1]
  echo "delay_low_ps = $&low"
  echo "delay_high_ps = $&high"
end
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu
.endc
.end
