rx_sampler decisions at +-6 mV after large inputs, clock-to-q, power
* A 1 Gohm shunt on every node lets the operating point converge at -40 C.
.option rshunt=1e9
.param period=125p first=100p common=0.515

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* SAMPLER CLOCK NET AS IN THE LANE
* rx_clkbuf, the 25 um route to the sampler clock pin, and on that pin rx_demux's load:
* ten flop clock pins and a divider clock pin behind the 30 um route, each an rx_clkpin
* as rx_demux draws its dummy loads.
.subckt decide_clock_net phase pin vdd
Xclkbuf phase drive vdd 0 rx_clkbuf
Xclk1 drive clk_1 rx_route scale={wire_scale*wire_scale_clk*25/30}
Xclk2 clk_1 clk_2 rx_route scale={wire_scale*wire_scale_clk*25/30}
Xclk3 clk_2 pin rx_route scale={wire_scale*wire_scale_clk*25/30}
Xpin1 pin vdd 0 rx_clkpin
Xpin2 pin vdd 0 rx_clkpin
Xpin3 pin vdd 0 rx_clkpin
Xpin4 pin vdd 0 rx_clkpin
Xpin5 pin vdd 0 rx_clkpin
Xpin6 pin vdd 0 rx_clkpin
Xpin7 pin vdd 0 rx_clkpin
Xpin8 pin vdd 0 rx_clkpin
Xpin9 pin vdd 0 rx_clkpin
Xpin10 pin vdd 0 rx_clkpin
Xdiv_route1 pin div_route1 rx_route scale={wire_scale*wire_scale_clk}
Xdiv_route2 div_route1 div_route2 rx_route scale={wire_scale*wire_scale_clk}
Xdiv_route3 div_route2 div_route3 rx_route scale={wire_scale*wire_scale_clk}
Xdiv_pin div_route3 vdd 0 rx_clkpin
Cdiv_route1 div_route1 0 {0.15f*cap_spread}
Cdiv_route2 div_route2 0 {0.15f*cap_spread}
Cdiv_route3 div_route3 0 {0.15f*cap_spread}
.ends decide_clock_net

* BENCH PHASES
* The sampler under test on the first phase; the other three load the input on the
* lane's other phases, each through its own clock net.
Vclk clk_src 0 PULSE(0 {vdd} {first-10p} 20p 20p 42.5p {period})
Vclk90 clk90_src 0 PULSE(0 {vdd} {first-10p+period/4} 20p 20p 42.5p {period})
Vclk180 clk180_src 0 PULSE(0 {vdd} {first-10p+period/2} 20p 20p 42.5p {period})
Vclk270 clk270_src 0 PULSE(0 {vdd} {first-10p+3*period/4} 20p 20p 42.5p {period})
Rclk clk_src clk_gate {100*res_spread}
Rclk90 clk90_src clk90_gate {100*res_spread}
Rclk180 clk180_src clk180_gate {100*res_spread}
Rclk270 clk270_src clk270_gate {100*res_spread}
Xnet clk_gate clk vdd decide_clock_net
Xnet90 clk90_gate clk90 vdd decide_clock_net
Xnet180 clk180_gate clk180 vdd decide_clock_net
Xnet270 clk270_gate clk270 vdd decide_clock_net

* INPUT STAND-IN FOR RX_BUFFER
* Decision k sees the level set 60 ps before its clock: +6 -6 +6 -6 +300 -6 -300 +6 +6 -6 -6 +6 mV.
Vin_p src_p 0 PWL(0 {common+3m} 165p {common+3m} 180p {common-3m} 290p {common-3m} 305p {common+3m}
+ 415p {common+3m} 430p {common-3m} 540p {common-3m} 555p {common+150m} 665p {common+150m} 680p {common-3m}
+ 790p {common-3m} 805p {common-150m} 915p {common-150m} 930p {common+3m} 1165p {common+3m} 1180p {common-3m}
+ 1415p {common-3m} 1430p {common+3m})
Vin_n src_n 0 PWL(0 {common-3m} 165p {common-3m} 180p {common+3m} 290p {common+3m} 305p {common-3m}
+ 415p {common-3m} 430p {common+3m} 540p {common+3m} 555p {common-150m} 665p {common-150m} 680p {common+3m}
+ 790p {common+3m} 805p {common+150m} 915p {common+150m} 930p {common-3m} 1165p {common-3m} 1180p {common+3m}
+ 1415p {common+3m} 1430p {common-3m})
Rin_p src_p drive_p {360*res_spread}
Rin_n src_n drive_n {360*res_spread}
Xin_p1 drive_p in_p1 rx_route scale={wire_scale}
Xin_p2 in_p1 in_p2 rx_route scale={wire_scale}
Xin_p3 in_p2 in_p rx_route scale={wire_scale}
Xin_n1 drive_n in_n1 rx_route scale={wire_scale}
Xin_n2 in_n1 in_n2 rx_route scale={wire_scale}
Xin_n3 in_n2 in_n rx_route scale={wire_scale}

* SAMPLER, TRIM AT MID-SCALE
Vsign sign 0 {vdd}
Xdut in_p in_n clk 0 0 sign 0 0 0 0 0 q vdd_dut 0 rx_sampler
Xother1 in_p in_n clk90 0 0 sign 0 0 0 0 0 q1 vdd 0 rx_sampler
Xother2 in_p in_n clk180 0 0 sign 0 0 0 0 0 q2 vdd 0 rx_sampler
Xother3 in_p in_n clk270 0 0 sign 0 0 0 0 0 q3 vdd 0 rx_sampler

* RETIMING FLOP INPUT STAND-IN
Nload_n load q 0 0 nmos_lvt l=21n nfin=2
Nload_p load q vdd vdd pmos_lvt l=21n nfin=2
Cload q 0 {0.5f*cap_spread}

.tran 0.5p 1650p
.control
run
let half = vdd/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let lowest = 0.1*v(vdd)[0]
let highest = 0.9*v(vdd)[0]
compose expected values 1 0 1 0 1 0 0 1 1 0 0 1
let wrong = 0
let slowest = 0
let k = 0
while k < 12
  let rise = k + 1
  meas tran clock_at when v(clk)=half rise=$&rise
  let settle = clock_at + 100p
  meas tran level find v(q) at=$&settle
  if abs(level - expected[k]*vdd) > half
    let wrong = wrong + 1
  end
  if k > 0
    if expected[k] <> expected[k-1]
      meas tran edge_at when v(q)=half cross=1 td=$&clock_at
      if edge_at - clock_at > slowest
        let slowest = edge_at - clock_at
      end
    end
  end
  let k = k + 1
end
meas tran clk_rise trig v(clk) val=$&low rise=3 targ v(clk) val=$&high rise=3
meas tran clk_fall trig v(clk) val=$&high fall=3 targ v(clk) val=$&low fall=3
meas tran clk_rise_wide trig v(clk) val=$&lowest rise=3 targ v(clk) val=$&highest rise=3
meas tran clk_fall_wide trig v(clk) val=$&highest fall=3 targ v(clk) val=$&lowest fall=3
meas tran supply avg i(Vdut) from=225p to=1475p
let power_uw = -supply * v(vdd)[0] * 1e6
let clk_q_ps = slowest * 1e12
echo "wrong_decisions = $&wrong"
echo "clk_q_worst_ps = $&clk_q_ps"
echo "sampler_power_uw = $&power_uw"
let clk_rise_ps = clk_rise * 1e12
let clk_fall_ps = clk_fall * 1e12
let clk_rise_10_90_ps = clk_rise_wide * 1e12
let clk_fall_10_90_ps = clk_fall_wide * 1e12
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
echo "clk_rise_10_90_ps = $&clk_rise_10_90_ps"
echo "clk_fall_10_90_ps = $&clk_fall_10_90_ps"
.endc
.end
