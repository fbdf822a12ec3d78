hipspan line: band edges over every coarse code

.param wire_on=1

vdd vdd 0 {vdd}

* code, select and reference inputs through 1k source resistance, as from the logic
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

* select held on the feedback pair
vsel src_sel 0 0
vsel_b src_sel_b 0 {vdd}
rsel src_sel sel 1k
rsel_b src_sel_b sel_b 1k

* reference held by a replica cell, as the reference buffer drives it
vref src_ref 0 {vdd}
vref_b src_ref_b 0 0
rref src_ref ref_in 1k
rref_b src_ref_b ref_in_b 1k
xref ref_in ref_in_b vcn vfn vbp ref_p ref_n vdd 0 hs_delay_cell
* route from the replica to the ring's reference inputs, estimated
croute_ref_p ref_p 0 32f
croute_ref_n ref_n 0 32f

* the line on its own supply, to read its power
vdd_line vdd vdd_line 0
xline ref_p ref_n sel sel_b c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fb_p fb_n vcn vfn vbp vnb vdd_line 0 hs_line wire={wire_on}
* route from the ring's outputs to the output and divider taps and the converter, estimated: the
* reference route less the ring's drawn return route (17 fF), so that both converter inputs carry one load
croute_fb_p fb_p 0 15f
croute_fb_n fb_n 0 15f
.include $ROOT/netlists/hs_line.spice

* taps: output, divider and converter
xtap_out fb_p fb_n tap_out vdd 0 hs_d2s
xtap_div fb_p fb_n tap_div vdd 0 hs_d2s
xtap_stdc fb_p fb_n tap_stdc vdd 0 hs_d2s
* est input of the output buffer, divider and edge gate
ctap_out tap_out 0 5f
ctap_div tap_div 0 5f
ctap_stdc tap_stdc 0 5f

* The ring starts by itself from the operating point, but a differential kick on one stage
* brings every run to full swing at once and shortens each run.
.ic v(xline.xring.line2_p)=1.6 v(xline.xring.line2_n)=1.0

.control
set num_threads=1
option noinit
* the ring's balanced operating point defeats plain newton, so go straight to gmin stepping
option noopiter
let vs = @vdd[dc]
let index = vector(64)
let edge_index = vector(128)
let parity = edge_index - 2*floor(edge_index/2)

let supply = vector(128)*0
let supply_lo = vector(64)*0
let supply_hi = vector(64)*0
let estimate = vector(128)*0
let estimate_lo = vector(64)*0
let estimate_hi = vector(64)*0
* a guess for band 63 at fine 0, which runs before band 63 at fine 255 sets the power
let power = 1.05

let flo = vector(64)*0
let fhi = vector(64)*0
let done_lo = vector(64)*0
let done_hi = vector(64)*0
let known = vector(128)*0
let known_frequency = vector(128)*0

let need_lo = vector(64)*0
let need_hi = vector(64)*0
let planned_lo = vector(64)*0
let planned_hi = vector(64)*0
let candidate = vector(63)*0
let plan_coarse = vector(160)*0
let plan_fine = vector(160)*0
let plan_count = 0
let stage = 0

let fskew = vector(4)
let band400 = 0
let band800 = 0
let power800 = 0
let fpower = 0
let power_fine = 0
let line_power = 0
let festimate = 1000
let frequency = 0
let current = 0
let count = 0
let stopped = 0
compose steps values 30 25 24 20 16 15 12 10 8

* runs 0-127 are operating points at every band edge, whose supply currents pick the band edges
* that are run as transients. A transient keeps the step, length and read window that its band edge
* has in a sweep of every band, because the read window moves the figures at ss.
let run = 0
let item = 0
let total = 128
while run lt total
  let kind = 0
  if run lt 128
    let coarse = floor(run/2)
    let fine = 255*(run % 2)
  else
    let item = run - 128
    if item lt plan_count
      let kind = 1
      let coarse = plan_coarse[item]
      let fine = plan_fine[item]
      if fine eq 0
        if coarse eq 0
          let festimate = 1000
        else
          let festimate = fhi[coarse - 1]
          if done_hi[coarse - 1] eq 0
            let edge = 2*coarse - 1
            let gap = abs(ln(supply/supply[edge])) + 1e6*(1 - known) + 1e3*(parity ne parity[edge])
            let nearest = vecmax(edge_index*(gap eq vecmin(gap)))
            let festimate = known_frequency[nearest]*exp(power*ln(supply[edge]/supply[nearest]))
          end
        end
      else
        let festimate = flo[coarse]
      end
    else
      let kind = 2
      let item = item - plan_count
      if item eq 0
        let festimate = fhi[63]
        let middle = (flo + fhi)/2 + 1e6*(1 - done_lo*done_hi)
        let dist = abs(middle - 400)
        let band400 = vecmax(index*(dist eq vecmin(dist)))
        let dist = abs(middle - 800)
        let band800 = vecmax(index*(dist eq vecmin(dist)))
      end
      if item lt 4
        let coarse = band400*(item lt 2) + band800*(item ge 2)
        let fine = 120 + 16*(item % 2)
      end
      * power at the fine code interpolated to 800 MHz in the band used at 800 MHz
      if item eq 4
        let coarse = band800
        let fine = floor(255*(800 - flo[band800])/(fhi[band800] - flo[band800]) + 0.5)
        let fine = fine*(fine ge 0)
        let fine = fine - (fine - 255)*(fine gt 255)
        let power_fine = fine
        let festimate = 800
      end
    end
  end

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

  if kind eq 0
    op
    let const.current = -vdd#branch
    destroy all
    let supply[run] = current
  else
    * about 50 steps a cycle from the last frequency found, never over 30 ps because longer
    * steps damp the slow bands numerically, and always a step that divides the run length
    * to avoid a vanishing last step
    let limit = 1e12/(50*festimate*1e6)
    let tmax = vecmax(steps*(steps le limit))*1e-12
    if tmax lt 8e-12
      let tmax = 8e-12
    end
    * band edges run 18 ns and are read after 6 ns, or 24 ns after a band below 450 MHz and
    * for band 0. The slope and power runs take 24 ns and are read after 10 ns.
    let slow = (festimate lt 450) or ((kind eq 1) and (coarse eq 0))
    let tstop = 18n + 6n*((kind eq 2) or slow)
    let tread = 6n + 4n*(kind eq 2)
    tran 10p $&tstop 0 $&tmax

    * period of fb_p - fb_n from interpolated rising crossings after tread
    let dv = v(fb_p) - v(fb_n)
    let n = length(dv)
    let before = dv[0,n-2]
    let after = dv[1,n-1]
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let rising = (before lt 0) and (after ge 0) and (t0 gt tread)
    let crossing = t0 - before*(t1 - t0)/(after - before + 1e-30)
    * mean times length can fall just short of a whole count
    let count = floor(mean(rising)*length(rising) + 0.5)
    let last = vecmax(crossing*rising)
    let first = vecmin(crossing*rising + (1 - rising))
    let const.frequency = (count - 1)/(last - first)/1e6
    let const.count = count
    * mean line supply current over whole periods, by the trapezoid rule
    let supply_now = vdd_line#branch
    let i0 = supply_now[0,n-2]
    let i1 = supply_now[1,n-1]
    let inside = (t0 ge first) and (t1 le last)
    let charge = mean((i0 + i1)*(t1 - t0)*inside)*length(inside)/2
    let const.line_power = 1e3*vs*charge/(last - first + 1e-30)
    destroy all

    if count lt 3
      echo "line: ring did not oscillate at coarse $&coarse fine $&fine"
      let frequency = 0
      let stopped = stopped + 1
    end
    if kind eq 1
      if fine eq 0
        let flo[coarse] = frequency
        let done_lo[coarse] = 1
      else
        let fhi[coarse] = frequency
        let done_hi[coarse] = 1
      end
      let known[2*coarse + (fine gt 0)] = 1
      let known_frequency[2*coarse + (fine gt 0)] = frequency
    else
      if item lt 4
        let fskew[item] = frequency
      end
      if item eq 4
        let fpower = frequency
        let power800 = line_power
      end
    end
    if frequency gt 100
      let festimate = frequency
    end
  end

  * band 0 at fine 0 and band 63 come first. Then every band edge gets a frequency estimate from its
  * supply current, scaled from the nearest band edge run as a transient (at the same fine code where
  * there is one) by the power law between band 0 and band 63.
  if (run eq total - 1) and (kind le 1)
    let replan = 1
    while replan
      let replan = 0
      if stage eq 0
        let need_lo[0] = 1
        let need_lo[63] = 1
        let need_hi[63] = 1
      else
        let power = ln(fhi[63]/flo[0])/ln(supply[127]/supply[0])
        let k = 0
        while k lt 128
          let gap = abs(ln(supply/supply[k])) + 1e6*(1 - known) + 1e3*(parity ne parity[k])
          let nearest = vecmax(edge_index*(gap eq vecmin(gap)))
          let estimate[k] = known_frequency[nearest]*exp(power*ln(supply[k]/supply[nearest]))
          let k = k + 1
        end
        let k = 0
        while k lt 64
          let estimate_lo[k] = estimate[2*k]
          let estimate_hi[k] = estimate[2*k + 1]
          let supply_lo[k] = supply[2*k]
          let supply_hi[k] = supply[2*k + 1]
          let k = k + 1
        end
      end

      * the band edges estimated nearest 400 MHz at fine 255 and 800 MHz at fine 0 are run next,
      * because the power law alone reads up to 10% low in mid range
      if stage eq 1
        let dist = abs(estimate_hi - 400)
        let nearest = vecmax(index*(dist eq vecmin(dist)))
        let need_lo[nearest] = 1
        let need_hi[nearest] = 1
        let dist = abs(estimate_lo - 800)
        let nearest = vecmax(index*(dist eq vecmin(dist)))
        let need_lo[nearest] = 1
      end

      * pairs that may reach 400-800 MHz, with 5% margins on the estimates, are run as transients
      * when their overlap in supply current lies within 10 codes and 8% of the least among the
      * pairs that surely reach
      if stage eq 2
        let possible = (estimate_hi ge 380) and (estimate_lo le 840)
        let sure = (estimate_hi ge 420) and (estimate_lo le 760)
        let low = supply_lo[0,62]
        let high = supply_hi[0,62]
        let next_low = supply_lo[1,63]
        let pair_possible = possible[0,62] or possible[1,63]
        let pair_sure = sure[0,62] or sure[1,63]
        let supply_overlap = (high - next_low)/(abs(high - low)/255 + 1e-12)
        let threshold = vecmin(supply_overlap*pair_sure + 1e6*(1 - pair_sure))
        let threshold = threshold + 10 + 0.08*abs(threshold)
        let candidate = pair_possible and (supply_overlap le threshold)
        let k = 0
        while k lt 63
          if candidate[k]
            let need_lo[k] = 1
            let need_hi[k] = 1
            let need_lo[k+1] = 1
            if possible[k+1] and (sure[k+1] eq 0)
              let need_hi[k+1] = 1
            end
          end
          let k = k + 1
        end
      end

      * then the bands whose estimated midpoints lie within 0.5% of the nearest to 400 and 800 MHz,
      * repeated with the new estimates until no band is added
      if stage eq 3
        let middle = (estimate_lo + estimate_hi)/2
        let target = 400
        while target lt 1200
          let dist = abs(middle - target)
          let close = dist le (vecmin(dist) + target/200)
          let need_lo = need_lo or close
          let need_hi = need_hi or close
          let target = target + 400
        end
      end

      let added = 0
      let k = 0
      while k lt 64
        if need_lo[k] and (planned_lo[k] eq 0)
          let plan_coarse[plan_count] = k
          let plan_fine[plan_count] = 0
          let plan_count = plan_count + 1
          let added = added + 1
          let planned_lo[k] = 1
        end
        if need_hi[k] and (planned_hi[k] eq 0)
          let plan_coarse[plan_count] = k
          let plan_fine[plan_count] = 255
          let plan_count = plan_count + 1
          let added = added + 1
          let planned_hi[k] = 1
        end
        let k = k + 1
      end
      if stage lt 3
        let stage = stage + 1
        let replan = (added eq 0)
      else
        if added eq 0
          let stage = 4
        end
      end
    end
    let total = 128 + plan_count + 5*(stage eq 4)
  end
  let run = run + 1
end

* least overlap of adjacent bands that reach 400-800 MHz, among the pairs run as transients
let low = flo[0,62]
let high = fhi[0,62]
let next_low = flo[1,63]
let next_high = fhi[1,63]*done_hi[1,63] + estimate_hi[1,63]*(1 - done_hi[1,63])
let reach = ((high ge 400) and (low le 800)) or ((next_high ge 400) and (next_low le 800))
let overlap = (high - next_low)/(abs(high - low)/255 + 1e-6)
let counted = reach and candidate
let least = vecmin(overlap*counted + 1e6*(1 - counted))

let skew400 = 20000*(fskew[1]/fskew[0] - 1)/16
let skew800 = 20000*(fskew[3]/fskew[2] - 1)/16

let fmin = flo[0]
let fmax = fhi[63]

echo "coarse f_fine0_mhz f_fine255_mhz supply_fine0_ma supply_fine255_ma transient_fine0 transient_fine255" > line_bands.txt
let k = 0
while k lt 64
  let a = estimate[2*k]*(1 - done_lo[k]) + flo[k]*done_lo[k]
  let b = estimate[2*k + 1]*(1 - done_hi[k]) + fhi[k]*done_hi[k]
  let c = supply[2*k]*1e3
  let d = supply[2*k + 1]*1e3
  let e = done_lo[k]
  let f = done_hi[k]
  echo "$&k $&a $&b $&c $&d $&e $&f" >> line_bands.txt
  let k = k + 1
end

* a run that did not oscillate voids every figure
if stopped eq 0
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  echo "overlap_codes = $&least"
  echo "skew_code_ps_400 = $&skew400"
  echo "skew_code_ps_800 = $&skew800"
  echo "power_800_mw = $&power800"
  echo "power_800_at_mhz = $&fpower"
else
  echo "line: $&stopped runs did not oscillate, no figures"
end
echo "bands used at 400 and 800 MHz: $&band400 and $&band800"
echo "power run at band $&band800 fine $&power_fine"
echo "band edges run as transients: $&plan_count"
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu
.endc
.end
