hipspan cell delay: one delay cell between a driver stage and its next stage, lowest and highest codes

vdd vdd 0 {vdd}

* codes from the logic through 1k
vc0 src_c0 0 0
vc1 src_c1 0 0
vc2 src_c2 0 0
vc3 src_c3 0 0
vc4 src_c4 0 0
vc5 src_c5 0 0
rc0 src_c0 c0 1k
rc1 src_c1 c1 1k
rc2 src_c2 c2 1k
rc3 src_c3 c3 1k
rc4 src_c4 c4 1k
rc5 src_c5 c5 1k
vf0 src_f0 0 0
vf1 src_f1 0 0
vf2 src_f2 0 0
vf3 src_f3 0 0
vf4 src_f4 0 0
vf5 src_f5 0 0
vf6 src_f6 0 0
vf7 src_f7 0 0
rf0 src_f0 f0 1k
rf1 src_f1 f1 1k
rf2 src_f2 f2 1k
rf3 src_f3 f3 1k
rf4 src_f4 f4 1k
rf5 src_f5 f5 1k
rf6 src_f6 f6 1k
rf7 src_f7 f7 1k

* bias and dacs as in the line
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd 0 hs_bias
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd 0 hs_dac_coarse
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd 0 hs_dac_fine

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
    alter vc0 dc = vs
    alter vc1 dc = vs
    alter vc2 dc = vs
    alter vc3 dc = vs
    alter vc4 dc = vs
    alter vc5 dc = vs
    alter vf0 dc = vs
    alter vf1 dc = vs
    alter vf2 dc = vs
    alter vf3 dc = vs
    alter vf4 dc = vs
    alter vf5 dc = vs
    alter vf6 dc = vs
    alter vf7 dc = vs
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
