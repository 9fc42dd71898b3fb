* Sampler, divider and demultiplexer testbench

.include build/corners/tt.spice
.include build/netlist/rx_samp.spice
.include build/netlist/rx_dff.spice
.include build/netlist/rx_dff_neg.spice
.include build/netlist/clk_div2.spice
.include build/spice/rx_demux.sp

* Supplies, one per group for the current report
* Every supply ramps up in 100 ps from a circuit with all nodes at 0, as in the lane bench.
Vsamp vdd_samp 0 PWL(0 0 100p {vdd})
Vdiv vdd_div 0 PWL(0 0 100p {vdd})
Vdemux vdd_demux 0 PWL(0 0 100p {vdd})
Vaux vdd_aux 0 PWL(0 0 100p {vdd})

* 4 GHz clock pair through 100 ohm, 20 ps edges
* The rising edge of ck sits in the middle of the even bits, 5 ps later to allow for the data inverter.
Vck ck_source 0 PULSE(0 {vdd} 557.5p 20p 20p 105p 250p)
Rck ck_source ck {100*res_scale}
Vckb ckb_source 0 PULSE({vdd} 0 557.5p 20p 20p 105p 250p)
Rckb ckb_source ckb {100*res_scale}

* PRBS7 at 8 Gb/s from a comparator-like inverter, first bit boundary at 500 ps
* Bits sent: 0000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011001010101111111000000100000110000101000111100100
Vdata data_source 0 PWL(
+ 0p {vdd} 1240p {vdd} 1260p 0 1365p 0 1385p {vdd} 1990p {vdd}
+ 2010p 0 2240p 0 2260p {vdd} 2740p {vdd} 2760p 0 2865p 0
+ 2885p {vdd} 2990p {vdd} 3010p 0 3115p 0 3135p {vdd} 3490p {vdd}
+ 3510p 0 3990p 0 4010p {vdd} 4240p {vdd} 4260p 0 4365p 0
+ 4385p {vdd} 4740p {vdd} 4760p 0 4865p 0 4885p {vdd} 4990p {vdd}
+ 5010p 0 5240p 0 5260p {vdd} 5490p {vdd} 5510p 0 5865p 0
+ 5885p {vdd} 5990p {vdd} 6010p 0 6115p 0 6135p {vdd} 6240p {vdd}
+ 6260p 0 6365p 0 6385p {vdd} 6615p {vdd} 6635p 0 7240p 0
+ 7260p {vdd} 7365p {vdd} 7385p 0 7490p 0 7510p {vdd} 7990p {vdd}
+ 8010p 0 8365p 0 8385p {vdd} 8740p {vdd} 8760p 0 8865p 0
+ 8885p {vdd} 9115p {vdd} 9135p 0 9240p 0 9260p {vdd} 9490p {vdd}
+ 9510p 0 9740p 0 9760p {vdd} 9865p {vdd} 9885p 0 10115p 0
+ 10135p {vdd} 10240p {vdd} 10260p 0 10365p 0 10385p {vdd} 10490p {vdd}
+ 10510p 0 10740p 0 10760p {vdd} 10865p {vdd} 10885p 0 11365p 0
+ 11385p {vdd} 11490p {vdd} 11510p 0 11740p 0 11760p {vdd} 12115p {vdd}
+ 12135p 0 12365p 0 12385p {vdd} 12490p {vdd} 12510p 0 12615p 0
+ 12635p {vdd} 12865p {vdd} 12885p 0 12990p 0 13010p {vdd} 13115p {vdd}
+ 13135p 0 13490p 0 13510p {vdd} 13615p {vdd} 13635p 0 13990p 0
+ 14010p {vdd} 14240p {vdd} 14260p 0 14490p 0 14510p {vdd} 14740p {vdd}
+ 14760p 0 14865p 0 14885p {vdd} 14990p {vdd} 15010p 0 15115p 0
+ 15135p {vdd} 15240p {vdd} 15260p 0 15365p 0 15385p {vdd} 15490p {vdd}
+ 15510p 0 16365p 0 16385p {vdd} 17115p {vdd} 17135p 0 17240p 0
+ 17260p {vdd} 17865p {vdd} 17885p 0 18115p 0 18135p {vdd} 18615p {vdd}
+ 18635p 0 18740p 0 18760p {vdd} 18865p {vdd} 18885p 0 18990p 0
+ 19010p {vdd} 19365p {vdd} 19385p 0 19865p 0 19885p {vdd} 20115p {vdd}
+ 20135p 0 20240p 0 20260p {vdd}
+ )
Rdata data_source data_gate {100*res_scale}
Ndata_n d data_gate 0 0 nmos_rvt l=20n nfin=3
Ndata_p d data_gate vdd_aux vdd_aux pmos_rvt l=20n nfin=3

* Even and odd samplers
Xsamp_even d ck de vdd_samp 0 rx_samp
Xsamp_odd d ckb do vdd_samp 0 rx_samp

* Dividers, the second one clocked from q of the first as in the clock receiver
Xdiv2 ck ck2 ck2b vdd_div 0 clk_div2
Xdiv4 ck2 ck1 ck1b vdd_div 0 clk_div2

Xdemux de do ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd_demux 0 rx_demux

* Logic-like flip-flops on ck1 as the byte load
Xread0 q0 ck1 r0 vdd_aux 0 rx_dff
Xread1 q1 ck1 r1 vdd_aux 0 rx_dff
Xread2 q2 ck1 r2 vdd_aux 0 rx_dff
Xread3 q3 ck1 r3 vdd_aux 0 rx_dff
Xread4 q4 ck1 r4 vdd_aux 0 rx_dff
Xread5 q5 ck1 r5 vdd_aux 0 rx_dff
Xread6 q6 ck1 r6 vdd_aux 0 rx_dff
Xread7 q7 ck1 r7 vdd_aux 0 rx_dff
Cload_ck2b ck2b 0 {1f*cap_scale}
Cload_ck1b ck1b 0 {1f*cap_scale}

* A 2 ps step limit let the kit's models abort the run at the fast corner with
* raised passives, with no message, so the step is held to 1 ps.
.tran 1p 20n 0 1p uic
.control
run
meas tran isamp avg i(vsamp) from=2.5n to=19.5n
meas tran idiv avg i(vdiv) from=2.5n to=19.5n
meas tran idemux avg i(vdemux) from=2.5n to=19.5n
meas tran supply_v avg v(vdd_samp) from=2.5n to=19.5n
let half = supply_v/2

* Sample the byte on 15 rising ck1 edges after the dividers have settled
let edges = 15
let times = vector(edges)
let byte = vector(edges*8)
let next = 3n
let k = 0
while k lt edges
  meas tran edge when v(ck1)=$&half rise=1 from=$&next to=20n
  let times[k] = edge
  let index = 0
  while index lt 8
    meas tran level find v(q$&index) at=$&edge
    let byte[k*8+index] = level gt half
    let index = index + 1
  end
  let next = edge + 10p
  let k = k + 1
end

* Crossing times of the flip-flop inputs from 3 ns on, at most 300 in all
let late = time ge 3n
let points = length(time)
let crossings = vector(300)
let owner = vector(300)
let total = 0
let signal = 0
foreach name v(de) v(do) v(xdemux.rise_odd)
  let above = $name gt half
  let changes = abs(above[1,points-1] - above[0,points-2]) * late[1,points-1]
  let count = mean(changes)*(points-1)
  let number = 1
  while number le count
    if total lt 300
      meas tran crossing when $name=$&half cross=$&number from=3n to=20n
      let crossings[total] = crossing
      let owner[total] = signal
      let total = total + 1
    end
    let number = number + 1
  end
  let signal = signal + 1
end

* Setup and hold of every stage: time from each clock edge to the input changes around it
* Rising ck2 takes do, falling ck2 takes do and de, rising ck1 takes de and rise_odd.
let setup = vector(3) + 1
let hold = vector(3) + 1
let number = 1
while number le 30
  meas tran rising when v(ck2)=$&half rise=$&number from=3n to=19.7n
  meas tran falling when v(ck2)=$&half fall=$&number from=3n to=19.7n
  let index = 0
  while index lt total
    let uses_rise = owner[index] eq 1
    let uses_fall = owner[index] le 1
    let gap = rising - crossings[index]
    if uses_rise
      if gap gt 0
        if gap lt setup[0]
          let setup[0] = gap
        end
      else
        if -gap lt hold[0]
          let hold[0] = -gap
        end
      end
    end
    let gap = falling - crossings[index]
    if uses_fall
      if gap gt 0
        if gap lt setup[1]
          let setup[1] = gap
        end
      else
        if -gap lt hold[1]
          let hold[1] = -gap
        end
      end
    end
    let index = index + 1
  end
  let number = number + 1
end
let k = 0
while k lt edges
  let index = 0
  while index lt total
    let gap = times[k] - crossings[index]
    if owner[index] ne 1
      if gap gt 0
        if gap lt setup[2]
          let setup[2] = gap
        end
      else
        if -gap lt hold[2]
          let hold[2] = -gap
        end
      end
    end
    let index = index + 1
  end
  let k = k + 1
end

* Find for each output the bit latency that matches every byte, first bit centred at 562.5 ps
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let latency = vector(8)
let errors = 0
let index = 0
while index lt 8
  let latency[index] = -1
  let candidate = 0
  while candidate lt 40
    let misses = 0
    let k = 0
    while k lt edges
      let bit = floor((times[k] - 562.5p)/125p + 0.5) - candidate
      if bit lt 0
        let misses = misses + 1
      else
        if byte[k*8+index] ne sent[bit]
          let misses = misses + 1
        end
      end
      let k = k + 1
    end
    if misses eq 0
      if latency[index] lt 0
        let latency[index] = candidate
      end
    end
    let candidate = candidate + 1
  end
  if latency[index] lt 0
    let errors = errors + 1
  end
  let index = index + 1
end

* The run must reach its stop time, because an aborted transient still runs this block
let points = length(time)
let stop_ns = time[points-1]*1e9
if stop_ns lt 19.99
  let errors = errors + 1
end
echo "stop_ns = $&stop_ns"

* Every stage must have seen its input move on both sides of an edge
if total lt 20
  let errors = errors + 1
end
if total ge 300
  let errors = errors + 1
end
let index = 0
while index lt 3
  if setup[index] ge 1n
    let errors = errors + 1
  end
  if hold[index] ge 1n
    let errors = errors + 1
  end
  let index = index + 1
end

* Outputs must hold eight consecutive bits, q7 the newest
let index = 1
while index lt 8
  if latency[index-1] - latency[index] ne 1
    let errors = errors + 1
  end
  let index = index + 1
end

let isamp_ua = -isamp*1e6
let idiv_ua = -idiv*1e6
let idemux_ua = -idemux*1e6
echo "isamp_ua = $&isamp_ua"
echo "idiv_ua = $&idiv_ua"
echo "idemux_ua = $&idemux_ua"
let latency_q0 = latency[0]
let latency_q7 = latency[7]
let margin = setup[0]*1e12
echo "setup_ck2_rise_ps = $&margin"
let margin = hold[0]*1e12
echo "hold_ck2_rise_ps = $&margin"
let margin = setup[1]*1e12
echo "setup_ck2_fall_ps = $&margin"
let margin = hold[1]*1e12
echo "hold_ck2_fall_ps = $&margin"
let margin = setup[2]*1e12
echo "setup_ck1_ps = $&margin"
let margin = hold[2]*1e12
echo "hold_ck1_ps = $&margin"
let crossings_found = total
echo "crossings_found = $&crossings_found"
echo "latency_q0_bits = $&latency_q0"
echo "latency_q7_bits = $&latency_q7"
let bytes = edges
echo "bytes = $&bytes"
echo "errors = $&errors"
.endc
.end
