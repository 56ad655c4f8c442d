* tspc_deser testbench
* Written by tspc_deser_tb.py. Edit the script and run it again to change the patterns.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim.

.include ../ip/tspc_deser.sp
.csparam vsupply={vdd}
* give the dynamic flop nodes a path to ground so the operating point converges when cold
.option rshunt=1e12

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* 2 GHz clock, 30 ps edges
vck cks 0 pulse(0 {vdd} 1n 30p 30p 220p 500p)
rck cks ck 100

* release rst in a low clock phase, clear of the internal clock edges at every corner
vrst rsts 0 pwl(0 {vdd} 5450p {vdd} 5480p 0)
rrst rsts rst 100

* line d0, PRBS7, each bit launched 20 ps after a rising clock edge
vd0 d0s 0
+ pwl(0p 0 4020p 0 4050p {vdd} 4520p {vdd} 4550p 0 7020p 0 7050p {vdd}
+ 8020p {vdd} 8050p 0 10020p 0 10050p {vdd} 10520p {vdd} 10550p 0 11020p 0
+ 11050p {vdd} 11520p {vdd} 11550p 0 13020p 0 13050p {vdd} 15020p {vdd}
+ 15050p 0 16020p 0 16050p {vdd} 16520p {vdd} 16550p 0 18020p 0 18050p {vdd}
+ 18520p {vdd} 18550p 0 19020p 0 19050p {vdd} 20020p {vdd} 20050p 0 21020p 0
+ 21050p {vdd} 22520p {vdd} 22550p 0 23020p 0 23050p {vdd} 23520p {vdd}
+ 23550p 0 24020p 0 24050p {vdd} 24520p {vdd} 24550p 0)
rd0 d0s d0 100

* line d1, PRBS7, each bit launched 20 ps after a rising clock edge
vd1 d1s 0
+ pwl(0p 0 2020p 0 2050p {vdd} 3520p {vdd} 3550p 0 5020p 0 5050p {vdd}
+ 5520p {vdd} 5550p 0 6520p 0 6550p {vdd} 7020p {vdd} 7050p 0 8020p 0
+ 8050p {vdd} 9020p {vdd} 9050p 0 9520p 0 9550p {vdd} 10520p {vdd} 10550p 0
+ 11020p 0 11050p {vdd} 11520p {vdd} 11550p 0 12020p 0 12050p {vdd}
+ 13020p {vdd} 13050p 0 13520p 0 13550p {vdd} 15520p {vdd} 15550p 0 16020p 0
+ 16050p {vdd} 17020p {vdd} 17050p 0 18520p 0 18550p {vdd} 19520p {vdd}
+ 19550p 0 20020p 0 20050p {vdd} 20520p {vdd} 20550p 0 21520p 0 21550p {vdd}
+ 22020p {vdd} 22050p 0 22520p 0 22550p {vdd} 24020p {vdd} 24050p 0 24520p 0
+ 24550p {vdd})
rd1 d1s d1 100

* line d2, PRBS7, each bit launched 20 ps after a rising clock edge
vd2 d2s 0
+ pwl(0p 0 1520p 0 1550p {vdd} 3020p {vdd} 3050p 0 3520p 0 3550p {vdd}
+ 5020p {vdd} 5050p 0 6020p 0 6050p {vdd} 7020p {vdd} 7050p 0 8020p 0
+ 8050p {vdd} 8520p {vdd} 8550p 0 9020p 0 9050p {vdd} 9520p {vdd} 9550p 0
+ 10020p 0 10050p {vdd} 10520p {vdd} 10550p 0 11020p 0 11050p {vdd}
+ 14520p {vdd} 14550p 0 17520p 0 17550p {vdd} 18020p {vdd} 18050p 0 20520p 0
+ 20550p {vdd} 21520p {vdd} 21550p 0 23520p 0 23550p {vdd} 24020p {vdd}
+ 24050p 0 24520p 0 24550p {vdd} 25020p {vdd} 25050p 0)
rd2 d2s d2 100

* line d3, PRBS7, each bit launched 20 ps after a rising clock edge
vd3 d3s 0
+ pwl(0p {vdd} 2020p {vdd} 2050p 0 3520p 0 3550p {vdd} 4520p {vdd} 4550p 0
+ 5020p 0 5050p {vdd} 5520p {vdd} 5550p 0 6520p 0 6550p {vdd} 7020p {vdd}
+ 7050p 0 7520p 0 7550p {vdd} 9020p {vdd} 9050p 0 9520p 0 9550p {vdd}
+ 11020p {vdd} 11050p 0 12020p 0 12050p {vdd} 13020p {vdd} 13050p 0 14020p 0
+ 14050p {vdd} 14520p {vdd} 14550p 0 15020p 0 15050p {vdd} 15520p {vdd}
+ 15550p 0 16020p 0 16050p {vdd} 16520p {vdd} 16550p 0 17020p 0 17050p {vdd}
+ 20520p {vdd} 20550p 0 23520p 0 23550p {vdd} 24020p {vdd} 24050p 0)
rd3 d3s d3 100

* line d4, PRBS7, each bit launched 20 ps after a rising clock edge
vd4 d4s 0
+ pwl(0p {vdd} 2520p {vdd} 2550p 0 3020p 0 3050p {vdd} 3520p {vdd} 3550p 0
+ 5520p 0 5550p {vdd} 7020p {vdd} 7050p 0 8520p 0 8550p {vdd} 9020p {vdd}
+ 9050p 0 10020p 0 10050p {vdd} 10520p {vdd} 10550p 0 11520p 0 11550p {vdd}
+ 12520p {vdd} 12550p 0 13020p 0 13050p {vdd} 14020p {vdd} 14050p 0 14520p 0
+ 14550p {vdd} 15020p {vdd} 15050p 0 15520p 0 15550p {vdd} 16520p {vdd}
+ 16550p 0 17020p 0 17050p {vdd} 19020p {vdd} 19050p 0 19520p 0 19550p {vdd}
+ 20520p {vdd} 20550p 0 22020p 0 22050p {vdd} 23020p {vdd} 23050p 0 23520p 0
+ 23550p {vdd} 24020p {vdd} 24050p 0 25020p 0 25050p {vdd})
rd4 d4s d4 100

* line d5, PRBS7, each bit launched 20 ps after a rising clock edge
vd5 d5s 0
+ pwl(0p {vdd} 1520p {vdd} 1550p 0 2020p 0 2050p {vdd} 3020p {vdd} 3050p 0
+ 4020p 0 4050p {vdd} 5520p {vdd} 5550p 0 6020p 0 6050p {vdd} 6520p {vdd}
+ 6550p 0 7020p 0 7050p {vdd} 7520p {vdd} 7550p 0 8520p 0 8550p {vdd}
+ 11020p {vdd} 11050p 0 11520p 0 11550p {vdd} 12020p {vdd} 12050p 0 14020p 0
+ 14050p {vdd} 15520p {vdd} 15550p 0 17020p 0 17050p {vdd} 17520p {vdd}
+ 17550p 0 18520p 0 18550p {vdd} 19020p {vdd} 19050p 0 20020p 0 20050p {vdd}
+ 21020p {vdd} 21050p 0 21520p 0 21550p {vdd} 22520p {vdd} 22550p 0 23020p 0
+ 23050p {vdd} 23520p {vdd} 23550p 0 24020p 0 24050p {vdd} 25020p {vdd}
+ 25050p 0)
rd5 d5s d5 100

* line d6, PRBS7, each bit launched 20 ps after a rising clock edge
vd6 d6s 0
+ pwl(0p {vdd} 1520p {vdd} 1550p 0 3020p 0 3050p {vdd} 4020p {vdd} 4050p 0
+ 4520p 0 4550p {vdd} 5020p {vdd} 5050p 0 6020p 0 6050p {vdd} 6520p {vdd}
+ 6550p 0 7020p 0 7050p {vdd} 8520p {vdd} 8550p 0 9020p 0 9050p {vdd}
+ 10520p {vdd} 10550p 0 11520p 0 11550p {vdd} 12520p {vdd} 12550p 0 13520p 0
+ 13550p {vdd} 14020p {vdd} 14050p 0 14520p 0 14550p {vdd} 15020p {vdd}
+ 15050p 0 15520p 0 15550p {vdd} 16020p {vdd} 16050p 0 16520p 0 16550p {vdd}
+ 20020p {vdd} 20050p 0 23020p 0 23050p {vdd} 23520p {vdd} 23550p 0)
rd6 d6s d6 100

* line d7, PRBS7, each bit launched 20 ps after a rising clock edge
vd7 d7s 0
+ pwl(0p {vdd} 1520p {vdd} 1550p 0 2020p 0 2050p {vdd} 2520p {vdd} 2550p 0
+ 3020p 0 3050p {vdd} 6520p {vdd} 6550p 0 9520p 0 9550p {vdd} 10020p {vdd}
+ 10050p 0 12520p 0 12550p {vdd} 13520p {vdd} 13550p 0 15520p 0 15550p {vdd}
+ 16020p {vdd} 16050p 0 16520p 0 16550p {vdd} 17020p {vdd} 17050p 0 18520p 0
+ 18550p {vdd} 20520p {vdd} 20550p 0 21520p 0 21550p {vdd} 22020p {vdd}
+ 22050p 0 23520p 0 23550p {vdd} 24020p {vdd} 24050p 0 24520p 0 24550p {vdd})
rd7 d7s d7 100

* line m, PRBS7, each bit launched 20 ps after a rising clock edge
vm ms 0
+ pwl(0p {vdd} 2020p {vdd} 2050p 0 2520p 0 2550p {vdd} 3020p {vdd} 3050p 0
+ 5020p 0 5050p {vdd} 6520p {vdd} 6550p 0 8020p 0 8050p {vdd} 8520p {vdd}
+ 8550p 0 9520p 0 9550p {vdd} 10020p {vdd} 10050p 0 11020p 0 11050p {vdd}
+ 12020p {vdd} 12050p 0 12520p 0 12550p {vdd} 13520p {vdd} 13550p 0 14020p 0
+ 14050p {vdd} 14520p {vdd} 14550p 0 15020p 0 15050p {vdd} 16020p {vdd}
+ 16050p 0 16520p 0 16550p {vdd} 18520p {vdd} 18550p 0 19020p 0 19050p {vdd}
+ 20020p {vdd} 20050p 0 21520p 0 21550p {vdd} 22520p {vdd} 22550p 0 23020p 0
+ 23050p {vdd} 23520p {vdd} 23550p 0 24520p 0 24550p {vdd} 25020p {vdd}
+ 25050p 0)
rm ms m 100

xdut ck rst d0 d1 d2 d3 d4 d5 d6 d7 m q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 mq0 mq1 mq2 mq3 mq4
+ mq5 mq6 mq7 wclk vdd vss tspc_deser

* load every output with 5 fF, the word clock with 20 fF of logic
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cq16 q16 0 5f
cq17 q17 0 5f
cq18 q18 0 5f
cq19 q19 0 5f
cq20 q20 0 5f
cq21 q21 0 5f
cq22 q22 0 5f
cq23 q23 0 5f
cq24 q24 0 5f
cq25 q25 0 5f
cq26 q26 0 5f
cq27 q27 0 5f
cq28 q28 0 5f
cq29 q29 0 5f
cq30 q30 0 5f
cq31 q31 0 5f
cq32 q32 0 5f
cq33 q33 0 5f
cq34 q34 0 5f
cq35 q35 0 5f
cq36 q36 0 5f
cq37 q37 0 5f
cq38 q38 0 5f
cq39 q39 0 5f
cq40 q40 0 5f
cq41 q41 0 5f
cq42 q42 0 5f
cq43 q43 0 5f
cq44 q44 0 5f
cq45 q45 0 5f
cq46 q46 0 5f
cq47 q47 0 5f
cq48 q48 0 5f
cq49 q49 0 5f
cq50 q50 0 5f
cq51 q51 0 5f
cq52 q52 0 5f
cq53 q53 0 5f
cq54 q54 0 5f
cq55 q55 0 5f
cq56 q56 0 5f
cq57 q57 0 5f
cq58 q58 0 5f
cq59 q59 0 5f
cq60 q60 0 5f
cq61 q61 0 5f
cq62 q62 0 5f
cq63 q63 0 5f
cmq0 mq0 0 5f
cmq1 mq1 0 5f
cmq2 mq2 0 5f
cmq3 mq3 0 5f
cmq4 mq4 0 5f
cmq5 mq5 0 5f
cmq6 mq6 0 5f
cmq7 mq7 0 5f
cwclk wclk 0 20f

.control
set num_threads=1

* store the patterns, line after line, first entry is the bit at falling edge -8
let nbit = 49
let bitmin = -8
let nline = 9
let nword = 3
let pattern = vector(nline*nbit)
compose line0 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
let k = 0
while k < nbit
  let pattern[0*nbit + k] = line0[k]
  let k = k + 1
end
compose line1 values 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1
let k = 0
while k < nbit
  let pattern[1*nbit + k] = line1[k]
  let k = k + 1
end
compose line2 values 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0
let k = 0
while k < nbit
  let pattern[2*nbit + k] = line2[k]
  let k = k + 1
end
compose line3 values 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0
let k = 0
while k < nbit
  let pattern[3*nbit + k] = line3[k]
  let k = k + 1
end
compose line4 values 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1
let k = 0
while k < nbit
  let pattern[4*nbit + k] = line4[k]
  let k = k + 1
end
compose line5 values 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0
let k = 0
while k < nbit
  let pattern[5*nbit + k] = line5[k]
  let k = k + 1
end
compose line6 values 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0
let k = 0
while k < nbit
  let pattern[6*nbit + k] = line6[k]
  let k = k + 1
end
compose line7 values 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1
let k = 0
while k < nbit
  let pattern[7*nbit + k] = line7[k]
  let k = k + 1
end
compose line8 values 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0
let k = 0
while k < nbit
  let pattern[8*nbit + k] = line8[k]
  let k = k + 1
end

let half = vsupply/2
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
save mq0 mq1 mq2 mq3 mq4 mq5 mq6 mq7 wclk ck rst vdd#branch
tran 2p 22.50n

* sample every output 0.3 ns after wclk rises and again just after the next rise
let early = vector(nline*8*nword)
let late = vector(nline*8*nword)
let failed = 0
let w = 0
while w < nword
  let tload = 9.5000e-09 + w*4.0e-09
  let tfrom = tload - 0.1e-9
  let tnext = tfrom + 4.0e-09
  let tw1 = -1
  let tw2 = -1
  meas tran tw1 when v(wclk)=$&half rise=1 td=$&tfrom
  meas tran tw2 when v(wclk)=$&half rise=1 td=$&tnext
  if min(tw1, tw2) < 0
    let failed = failed + 1
  end
  let te = tw1 + 0.3e-9
  let tl = tw2 + 0.05e-9
  let j = 0
  while j < nline
    let i = 0
    while i < 8
      if j < 8
        let k = 8*j + i
        set qn = q$&k
      else
        set qn = mq$&i
      end
      let s1 = -1
      let s2 = -1
      meas tran s1 find v($qn) at=$&te
      meas tran s2 find v($qn) at=$&tl
      if min(s1, s2) < -0.5
        let failed = failed + 1
      end
      let slot = (w*nline + j)*8 + i
      let early[slot] = s1 gt half
      let late[slot] = s2 gt half
      let i = i + 1
    end
    let j = j + 1
  end
  let w = w + 1
end

* find the falling edge after rst release that carries bit 0 of word 1
let word_latency_cycles = -99
let shift = -4
while shift <= 4
  let errors = 0
  let j = 0
  while j < nline
    let i = 0
    while i < 8
      let e = pattern[j*nbit + 1 + shift + i - bitmin]
      let errors = errors + abs(early[j*8 + i] - e)
      let i = i + 1
    end
    let j = j + 1
  end
  if errors = 0
    let word_latency_cycles = 1 + shift
  end
  let shift = shift + 1
end

* count errors against bit 0 at falling edge 1, both samples of every word
let bit_errors = 0
let line_errors = vector(nline)*0
let w = 0
while w < nword
  let j = 0
  while j < nline
    let i = 0
    while i < 8
      let slot = (w*nline + j)*8 + i
      let e = pattern[j*nbit + 8*w + 1 + i - bitmin]
      let miss = abs(early[slot] - e) + abs(late[slot] - e)
      let bit_errors = bit_errors + miss
      let line_errors[j] = line_errors[j] + miss
      let i = i + 1
    end
    let j = j + 1
  end
  let w = w + 1
end
let errors_d0 = line_errors[0]
echo "errors_d0 = $&errors_d0"
let errors_d1 = line_errors[1]
echo "errors_d1 = $&errors_d1"
let errors_d2 = line_errors[2]
echo "errors_d2 = $&errors_d2"
let errors_d3 = line_errors[3]
echo "errors_d3 = $&errors_d3"
let errors_d4 = line_errors[4]
echo "errors_d4 = $&errors_d4"
let errors_d5 = line_errors[5]
echo "errors_d5 = $&errors_d5"
let errors_d6 = line_errors[6]
echo "errors_d6 = $&errors_d6"
let errors_d7 = line_errors[7]
echo "errors_d7 = $&errors_d7"
let errors_m = line_errors[8]
echo "errors_m = $&errors_m"
let bits_compared = 2*nline*8*nword

* time the word clock against the rising clock edge that loads word 1
let tck = 9.5000e-09 + 1.5e-11
let twr = -1
let twf = -1
let twn = -1
meas tran twr when v(wclk)=$&half rise=1 td=$&tck
meas tran twf when v(wclk)=$&half fall=1 td=$&twr
meas tran twn when v(wclk)=$&half rise=1 td=$&twf
if min(min(twr, twf), twn) < 0
  let failed = failed + 1
end
let wclk_delay_ps = 1e12*(twr - tck)
let wclk_period_ns = 1e9*(twn - twr)
let wclk_duty_pct = 100*(twf - twr)/(twn - twr)

* average the supply current over two words
let idd = 1
meas tran idd avg i(vdd) from=9.5000e-09 to=1.7500e-08
let idd_ma = -1000*idd

echo "bit_errors = $&bit_errors"
echo "bits_compared = $&bits_compared"
echo "word_latency_cycles = $&word_latency_cycles"
echo "wclk_delay_ps = $&wclk_delay_ps"
echo "wclk_period_ns = $&wclk_period_ns"
echo "wclk_duty_pct = $&wclk_duty_pct"
echo "idd_ma = $&idd_ma"
if failed > 0
  echo "tspc_deser_tb: $&failed measurements failed"
  quit 1
end
if idd > 0
  echo "tspc_deser_tb: supply current not measured"
  quit 1
end
quit 0
.endc
.end
