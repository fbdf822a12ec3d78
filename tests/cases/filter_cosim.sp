hs_filter co-simulation through d_cosim and verilator

vhi hi 0 1.8
vlo lo 0 0
vclk clk 0 pulse(0 1.8 10n 20p 20p 9.98n 20n)
vrst rst 0 pwl(0 0 45n 0 45.02n 1.8)

* q[20:0] and q[30:21] change on the falling clock edge
vqa qa 0 pwl(0 1.8 340n 1.8 340.02n 0)
vqb qb 0 pwl(0 1.8 240n 1.8 240.02n 0)

* input bridges
ain [hi lo clk rst qa qb] [d_hi d_lo d_clk d_rst d_qa d_qb] inbridge
.model inbridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* input vector, msb first
adut [
* kp = 4, ki = 8, preset = 0x80
+ d_lo d_lo d_lo d_hi d_lo d_lo
+ d_lo d_lo d_hi d_lo d_lo d_lo
+ d_hi d_lo d_lo d_lo d_lo d_lo d_lo d_lo
* hold late early valid fallback rst_n clk
+ d_lo d_lo d_lo d_hi d_lo d_rst d_clk
* sign arbiter, then q[30:0]
+ d_lo
+ d_qb d_qb d_qb d_qb d_qb d_qb d_qb d_qb d_qb d_qb
+ d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa d_qa ]
* popcount, integ, fine
+ [ d_pop4 d_pop3 d_pop2 d_pop1 d_pop0
+ d_integ15 d_integ14 d_integ13 d_integ12 d_integ11 d_integ10 d_integ9 d_integ8 d_integ7 d_integ6 d_integ5 d_integ4 d_integ3 d_integ2 d_integ1 d_integ0
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 ] filter
* the library path is relative to the folder ngspice runs in (the repository root)
.model filter d_cosim simulation="build/cosim/hs_filter_cosim.so" delay=100p

* output bridges
aout [d_pop4 d_pop3 d_pop2 d_pop1 d_pop0
+ d_integ15 d_integ14 d_integ13 d_integ12 d_integ11 d_integ10 d_integ9 d_integ8 d_integ7 d_integ6 d_integ5 d_integ4 d_integ3 d_integ2 d_integ1 d_integ0
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [pop4 pop3 pop2 pop1 pop0
+ integ15 integ14 integ13 integ12 integ11 integ10 integ9 integ8 integ7 integ6 integ5 integ4 integ3 integ2 integ1 integ0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] outbridge
.model outbridge dac_bridge out_low=0 out_high=1.8 t_rise=20p t_fall=20p

.control
set num_threads=1
tran 20n 600n 0 100p
* one sample a cycle, 10 ns after each rising clock edge
linearize
let fine = 1*(v(fine0) gt 0.9) + 2*(v(fine1) gt 0.9) + 4*(v(fine2) gt 0.9) + 8*(v(fine3) gt 0.9) + 16*(v(fine4) gt 0.9) + 32*(v(fine5) gt 0.9) + 64*(v(fine6) gt 0.9) + 128*(v(fine7) gt 0.9)
let integ = 1*(v(integ0) gt 0.9) + 2*(v(integ1) gt 0.9) + 4*(v(integ2) gt 0.9) + 8*(v(integ3) gt 0.9) + 16*(v(integ4) gt 0.9) + 32*(v(integ5) gt 0.9) + 64*(v(integ6) gt 0.9) + 128*(v(integ7) gt 0.9) + 256*(v(integ8) gt 0.9) + 512*(v(integ9) gt 0.9) + 1024*(v(integ10) gt 0.9) + 2048*(v(integ11) gt 0.9) + 4096*(v(integ12) gt 0.9) + 8192*(v(integ13) gt 0.9) + 16384*(v(integ14) gt 0.9) + 32768*(v(integ15) gt 0.9)
let popcount = 1*(v(pop0) gt 0.9) + 2*(v(pop1) gt 0.9) + 4*(v(pop2) gt 0.9) + 8*(v(pop3) gt 0.9) + 16*(v(pop4) gt 0.9)
let k = 1
while k < length(time)
  let f = fine[k]
  let i = integ[k]
  let p = popcount[k]
  echo "filter_cosim cycle $&k fine $&f integ $&i popcount $&p"
  let k = k + 1
end
.endc

.end
