rx_sampler trim DAC: threshold against code by bisection of a DC input
* A 1 Gohm shunt on every node lets the operating point converge at -40 C.
.option rshunt=1e9
.param period=125p first=100p common=0.515

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK STAND-IN FOR RX_CLKBUF
* The trim reads about a quarter lower here than through rx_clkbuf and the lane's clock load
* (+-32.4 against +-43.0 mV at ss_hot, commit 17fae94), so this deck only compares variants
* and the sampler bench's curve deck gives the figures.
Vclk clk_src 0 PULSE({vdd} 0 {first-10p} 20p 20p 42.5p {period})
Rclk clk_src clk_gate {100*res_spread}
Nclk_n clk clk_gate 0 0 nmos_lvt l=21n nfin=16
Nclk_p clk clk_gate vdd vdd pmos_lvt l=21n nfin=16

* CARRY CODES ON A CLOCK OF THEIR OWN
* The four samplers at the carries of bits 3 and 4 get a driver a third the size of the
* first, which keeps the same edge on both clock nets.
Rcarry clk_src carry_gate {300*res_spread}
Ncarry_n clk_carry carry_gate 0 0 nmos_lvt l=21n nfin=5
Ncarry_p clk_carry carry_gate vdd vdd pmos_lvt l=21n nfin=5

* ONE SAMPLER A CODE, EACH FROM ITS OWN DC INPUT
Vp0 src_p0 0 {common}
Vn0 src_n0 0 {common}
Rp0 src_p0 in_p0 {360*res_spread}
Rn0 src_n0 in_n0 {360*res_spread}
X0 in_p0 in_n0 clk 0 0 vdd 0 0 0 0 0 q0 vdd 0 rx_sampler $ code 00100000
Vp1 src_p1 0 {common}
Vn1 src_n1 0 {common}
Rp1 src_p1 in_p1 {360*res_spread}
Rn1 src_n1 in_n1 {360*res_spread}
X1 in_p1 in_n1 clk 0 0 vdd 0 0 0 0 vdd q1 vdd 0 rx_sampler $ code 00100001
Vp2 src_p2 0 {common}
Vn2 src_n2 0 {common}
Rp2 src_p2 in_p2 {360*res_spread}
Rn2 src_n2 in_n2 {360*res_spread}
X2 in_p2 in_n2 clk 0 0 vdd 0 0 0 vdd 0 q2 vdd 0 rx_sampler $ code 00100010
Vp3 src_p3 0 {common}
Vn3 src_n3 0 {common}
Rp3 src_p3 in_p3 {360*res_spread}
Rn3 src_n3 in_n3 {360*res_spread}
X3 in_p3 in_n3 clk 0 0 vdd 0 0 vdd 0 0 q3 vdd 0 rx_sampler $ code 00100100
Vp4 src_p4 0 {common}
Vn4 src_n4 0 {common}
Rp4 src_p4 in_p4 {360*res_spread}
Rn4 src_n4 in_n4 {360*res_spread}
X4 in_p4 in_n4 clk 0 0 vdd 0 vdd 0 0 0 q4 vdd 0 rx_sampler $ code 00101000
Vp5 src_p5 0 {common}
Vn5 src_n5 0 {common}
Rp5 src_p5 in_p5 {360*res_spread}
Rn5 src_n5 in_n5 {360*res_spread}
X5 in_p5 in_n5 clk 0 0 vdd vdd 0 0 0 0 q5 vdd 0 rx_sampler $ code 00110000
Vp6 src_p6 0 {common}
Vn6 src_n6 0 {common}
Rp6 src_p6 in_p6 {360*res_spread}
Rn6 src_n6 in_n6 {360*res_spread}
X6 in_p6 in_n6 clk 0 0 vdd vdd vdd vdd vdd vdd q6 vdd 0 rx_sampler $ code 00111111
Vp7 src_p7 0 {common}
Vn7 src_n7 0 {common}
Rp7 src_p7 in_p7 {360*res_spread}
Rn7 src_n7 in_n7 {360*res_spread}
X7 in_p7 in_n7 clk 0 0 0 0 0 0 0 0 q7 vdd 0 rx_sampler $ code 00000000
Vp8 src_p8 0 {common}
Vn8 src_n8 0 {common}
Rp8 src_p8 in_p8 {360*res_spread}
Rn8 src_n8 in_n8 {360*res_spread}
X8 in_p8 in_n8 clk 0 0 0 0 0 0 0 vdd q8 vdd 0 rx_sampler $ code 00000001
Vp9 src_p9 0 {common}
Vn9 src_n9 0 {common}
Rp9 src_p9 in_p9 {360*res_spread}
Rn9 src_n9 in_n9 {360*res_spread}
X9 in_p9 in_n9 clk 0 0 0 vdd vdd vdd vdd vdd q9 vdd 0 rx_sampler $ code 00011111
Vp10 src_p10 0 {common}
Vn10 src_n10 0 {common}
Rp10 src_p10 in_p10 {360*res_spread}
Rn10 src_n10 in_n10 {360*res_spread}
X10 in_p10 in_n10 clk 0 0 vdd vdd 0 vdd 0 0 q10 vdd 0 rx_sampler $ code 00110100
Vp11 src_p11 0 {common}
Vn11 src_n11 0 {common}
Rp11 src_p11 in_p11 {360*res_spread}
Rn11 src_n11 in_n11 {360*res_spread}
X11 in_p11 in_n11 clk 0 0 0 vdd 0 vdd 0 0 q11 vdd 0 rx_sampler $ code 00010100
Vp12 src_p12 0 {common}
Vn12 src_n12 0 {common}
Rp12 src_p12 in_p12 {360*res_spread}
Rn12 src_n12 in_n12 {360*res_spread}
X12 in_p12 in_n12 clk_carry 0 0 vdd 0 vdd vdd vdd vdd q12 vdd 0 rx_sampler $ code 00101111
Vp13 src_p13 0 {common}
Vn13 src_n13 0 {common}
Rp13 src_p13 in_p13 {360*res_spread}
Rn13 src_n13 in_n13 {360*res_spread}
X13 in_p13 in_n13 clk_carry 0 0 vdd 0 0 vdd vdd vdd q13 vdd 0 rx_sampler $ code 00100111
Vp14 src_p14 0 {common}
Vn14 src_n14 0 {common}
Rp14 src_p14 in_p14 {360*res_spread}
Rn14 src_n14 in_n14 {360*res_spread}
X14 in_p14 in_n14 clk_carry 0 0 0 vdd 0 0 0 0 q14 vdd 0 rx_sampler $ code 00010000
Vp15 src_p15 0 {common}
Vn15 src_n15 0 {common}
Rp15 src_p15 in_p15 {360*res_spread}
Rn15 src_n15 in_n15 {360*res_spread}
X15 in_p15 in_n15 clk_carry 0 0 0 0 vdd vdd vdd vdd q15 vdd 0 rx_sampler $ code 00001111

.control
set noaskquit
compose codes values 32 33 34 36 40 48 63 0 1 31 52 20 47 39 16 15
let count = 16
let low = vector(count) * 0 - 0.08
let high = vector(count) * 0 + 0.08
let common = 0.515
let step = 0
while step < 11
  let k = 0
  while k < count
    let middle = (low[k] + high[k]) / 2
    let plus = common + middle / 2
    let minus = common - middle / 2
    alter vp$&k dc = $&plus
    alter vn$&k dc = $&minus
    let k = k + 1
  end
  tran 1p 480p
  let k = 0
  while k < count
    let middle = (low[k] + high[k]) / 2
    meas tran level find v(q$&k) at=470p
    if level > vdd / 2
      let high[k] = middle
    else
      let low[k] = middle
    end
    let k = k + 1
  end
  destroy all
  let step = step + 1
end
let k = 0
while k < count
  let threshold = (low[k] + high[k]) / 2 * 1000
  let code = codes[k]
  echo "trim_threshold_mv_code$&code = $&threshold"
  let k = k + 1
end
.endc
.end
