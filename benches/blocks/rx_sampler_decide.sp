rx_sampler decisions at +-6 mV after large inputs, clock-to-q, power
* A 1 Gohm shunt on every node lets the operating point converge at -40 C.
.option rshunt=1e9
.param period=125p first=100p common=0.515

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* CLOCK STAND-IN FOR RX_CLKBUF
Vclk clk_src 0 PULSE({vdd} 0 {first-10p} 20p 20p 42.5p {period})
Rclk clk_src clk_gate {100*res_spread}
Nclk_n clk_drive clk_gate 0 0 nmos_lvt l=21n nfin=8
Nclk_p clk_drive clk_gate vdd vdd pmos_lvt l=21n nfin=8
Xclk1 clk_drive clk_1 rx_route scale={wire_scale*wire_scale_clk*25/30}
Xclk2 clk_1 clk_2 rx_route scale={wire_scale*wire_scale_clk*25/30}
Xclk3 clk_2 clk rx_route scale={wire_scale*wire_scale_clk*25/30}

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
Xdut in_p in_n clk sign 0 0 0 0 0 q vdd_dut 0 rx_sampler
Xother1 in_p in_n clk sign 0 0 0 0 0 q1 vdd 0 rx_sampler
Xother2 in_p in_n clk sign 0 0 0 0 0 q2 vdd 0 rx_sampler
Xother3 in_p in_n clk sign 0 0 0 0 0 q3 vdd 0 rx_sampler

* RETIMING FLOP INPUT STAND-IN
Nload_n load q 0 0 nmos_lvt l=21n nfin=2
Nload_p load q vdd vdd pmos_lvt l=21n nfin=2
Cload q 0 {0.5f*cap_spread}

.tran 0.5p 1650p
.control
run
let half = vdd/2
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
meas tran supply avg i(Vdut) from=225p to=1475p
let power_uw = -supply * vdd * 1e6
let clk_q_ps = slowest * 1e12
echo "wrong_decisions = $&wrong"
echo "clk_q_worst_ps = $&clk_q_ps"
echo "sampler_power_uw = $&power_uw"
.endc
.end
