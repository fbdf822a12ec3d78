hipspan tail spread: mean tail current of five cells from the bias and both dacs at the range ends

vdd vdd 0 {vdd}

* bias and dacs on their own supply, to read their current
vdd_bias vdd vdd_bias 0
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd_bias 0 hs_bias
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd_bias 0 hs_dac_coarse
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd_bias 0 hs_dac_fine

* code inputs through 1k, as from the logic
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

* five delay cells as in the ring, both inputs high as in the replica, so that their supply current is
* their tail current
vdd_cells vdd vdd_cells 0
xcell1 vdd vdd vcn vfn vbp out1_p out1_n vdd_cells 0 hs_delay_cell
xcell2 vdd vdd vcn vfn vbp out2_p out2_n vdd_cells 0 hs_delay_cell
xcell3 vdd vdd vcn vfn vbp out3_p out3_n vdd_cells 0 hs_delay_cell
xcell4 vdd vdd vcn vfn vbp out4_p out4_n vdd_cells 0 hs_delay_cell
xcell5 vdd vdd vcn vfn vbp out5_p out5_n vdd_cells 0 hs_delay_cell

.control
set num_threads=1
let vs = @vdd[dc]
let tail = vector(4)
let supply = vector(4)
let coarse_ref_v = vector(4)
let fine_ref_v = vector(4)
let outside = 0

* runs: band 0 at fine 0 and 255, band 63 at fine 0 and 255
let run = 0
while run lt 4
  let coarse = 63*(run ge 2)
  let fine = 255*(run % 2)
  alter vc0 dc = vs*(coarse % 2)
  alter vc1 dc = vs*(floor(coarse/2) % 2)
  alter vc2 dc = vs*(floor(coarse/4) % 2)
  alter vc3 dc = vs*(floor(coarse/8) % 2)
  alter vc4 dc = vs*(floor(coarse/16) % 2)
  alter vc5 dc = vs*(floor(coarse/32) % 2)
  alter vf0 dc = vs*(fine % 2)
  alter vf1 dc = vs*(floor(fine/2) % 2)
  alter vf2 dc = vs*(floor(fine/4) % 2)
  alter vf3 dc = vs*(floor(fine/8) % 2)
  alter vf4 dc = vs*(floor(fine/16) % 2)
  alter vf5 dc = vs*(floor(fine/32) % 2)
  alter vf6 dc = vs*(floor(fine/64) % 2)
  alter vf7 dc = vs*(floor(fine/128) % 2)
  op
  let tail[run] = i(vdd_cells)*1e6/5
  let supply[run] = i(vdd_bias)*1e6
  let coarse_ref_v[run] = v(ibias_coarse)
  let fine_ref_v[run] = v(ibias_fine)
  let nodes = vector(4)
  let nodes[0] = v(ibias_coarse)
  let nodes[1] = v(ibias_fine)
  let nodes[2] = v(xdac_coarse.gate)
  let nodes[3] = v(xdac_fine.gate)
  if (vecmin(nodes) lt 0) or (vecmax(nodes) gt vs)
    echo "tail: operating point outside the supply at coarse $&coarse fine $&fine"
    let outside = outside + 1
  end
  destroy all
  let run = run + 1
end

let tail_bottom = tail[0]
let tail_top = tail[3]
let share_bottom = tail[1]/tail[0] - 1
let share_top = tail[3]/tail[2] - 1
let supply_top = supply[3]
let coarse_ref_top = coarse_ref_v[3]
let fine_ref_top = fine_ref_v[3]
* an operating point outside the supply voids every figure
if outside eq 0
  echo "tail_bottom_ua = $&tail_bottom"
  echo "tail_top_ua = $&tail_top"
  echo "fine_share_bottom = $&share_bottom"
  echo "fine_share_top = $&share_top"
  echo "bias_supply_top_ua = $&supply_top"
  echo "coarse_ref_top_v = $&coarse_ref_top"
  echo "fine_ref_top_v = $&fine_ref_top"
else
  echo "tail: $&outside operating points outside the supply, no figures"
end
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu
.endc
.end
