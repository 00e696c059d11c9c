rx_pi code changes across the quadrant boundaries with skewed wires
.param wire_scale=1 wire_scale_pi=1 wire_scale_clk=1
* A 1 Gohm shunt on every node lets the operating point converge at -40 C.
.option rshunt=1e9

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BENCH PHASES
Vck0 ck0_src 0 pulse(0 {vdd} 10p 20p 20p 42.5p 125p)
Vck90 ck90_src 0 pulse(0 {vdd} 41.25p 20p 20p 42.5p 125p)
Vck180 ck180_src 0 pulse(0 {vdd} 72.5p 20p 20p 42.5p 125p)
Vck270 ck270_src 0 pulse(0 {vdd} 103.75p 20p 20p 42.5p 125p)
Rck0 ck0_src ck0 100
Rck90 ck90_src ck90 100
Rck180 ck180_src ck180 100
Rck270 ck270_src ck270 100

* The other three slices load each phase with one mux input each, 12 + 11 fins at about 0.048 fF
* a fin (gate charge of a mux input at tt), so their gates stand in as 3.3 fF
Cck0 ck0 vss {3.3f*cap_spread}
Cck90 ck90 vss {3.3f*cap_spread}
Cck180 ck180 vss {3.3f*cap_spread}
Cck270 ck270 vss {3.3f*cap_spread}

* CODE WIRES
* One change every 132.8125 ps, a period and a sixteenth, so successive changes land 1/16 period
* later on the clock.
* Each boundary is crossed 16 times, back and forth, with the t wires first and then the
* select wire first, the second group 30 ps late. Between boundaries the code walks one step at a time.
Vsel_e sel_e_src 0 pwl(0p {0*vdd} 430p {0*vdd} 445p {1*vdd} 562.8125p {1*vdd}
+ 577.8125p {0*vdd} 665.625p {0*vdd} 680.625p {1*vdd} 798.4375p {1*vdd}
+ 813.4375p {0*vdd} 961.25p {0*vdd} 976.25p {1*vdd} 1094.0625p {1*vdd}
+ 1109.0625p {0*vdd} 1196.875p {0*vdd} 1211.875p {1*vdd} 1329.6875p {1*vdd}
+ 1344.6875p {0*vdd} 1492.5p {0*vdd} 1507.5p {1*vdd} 1625.3125p {1*vdd}
+ 1640.3125p {0*vdd} 1728.125p {0*vdd} 1743.125p {1*vdd} 1860.9375p {1*vdd}
+ 1875.9375p {0*vdd} 2023.75p {0*vdd} 2038.75p {1*vdd} 2156.5625p {1*vdd}
+ 2171.5625p {0*vdd} 2259.375p {0*vdd} 2274.375p {1*vdd} 2392.1875p {1*vdd}
+ 2407.1875p {0*vdd} 2687.8125p {0*vdd} 2702.8125p {1*vdd} 2820.625p {1*vdd}
+ 2835.625p {0*vdd} 2923.4375p {0*vdd} 2938.4375p {1*vdd} 3056.25p {1*vdd}
+ 3071.25p {0*vdd} 3219.0625p {0*vdd} 3234.0625p {1*vdd} 3351.875p {1*vdd}
+ 3366.875p {0*vdd} 3454.6875p {0*vdd} 3469.6875p {1*vdd} 3587.5p {1*vdd}
+ 3602.5p {0*vdd} 3750.3125p {0*vdd} 3765.3125p {1*vdd} 3883.125p {1*vdd}
+ 3898.125p {0*vdd} 3985.9375p {0*vdd} 4000.9375p {1*vdd} 4118.75p {1*vdd}
+ 4133.75p {0*vdd} 4281.5625p {0*vdd} 4296.5625p {1*vdd} 4414.375p {1*vdd}
+ 4429.375p {0*vdd} 4517.1875p {0*vdd} 4532.1875p {1*vdd} 4650p {1*vdd} 4665p {0*vdd}
+ 4782.8125p {0*vdd} 4797.8125p {1*vdd} 11187.8125p {1*vdd} 11202.8125p {0*vdd}
+ 11320.625p {0*vdd} 11335.625p {1*vdd} 11423.4375p {1*vdd} 11438.4375p {0*vdd}
+ 11556.25p {0*vdd} 11571.25p {1*vdd} 11719.0625p {1*vdd} 11734.0625p {0*vdd}
+ 11851.875p {0*vdd} 11866.875p {1*vdd} 11954.6875p {1*vdd} 11969.6875p {0*vdd}
+ 12087.5p {0*vdd} 12102.5p {1*vdd} 12250.3125p {1*vdd} 12265.3125p {0*vdd}
+ 12383.125p {0*vdd} 12398.125p {1*vdd} 12485.9375p {1*vdd} 12500.9375p {0*vdd}
+ 12618.75p {0*vdd} 12633.75p {1*vdd} 12781.5625p {1*vdd} 12796.5625p {0*vdd}
+ 12914.375p {0*vdd} 12929.375p {1*vdd} 13017.1875p {1*vdd} 13032.1875p {0*vdd}
+ 13150p {0*vdd} 13165p {1*vdd} 13282.8125p {1*vdd} 13297.8125p {0*vdd})
Vsel_o sel_o_src 0 pwl(0p {0*vdd} 6937.8125p {0*vdd} 6952.8125p {1*vdd}
+ 7070.625p {1*vdd} 7085.625p {0*vdd} 7173.4375p {0*vdd} 7188.4375p {1*vdd}
+ 7306.25p {1*vdd} 7321.25p {0*vdd} 7469.0625p {0*vdd} 7484.0625p {1*vdd}
+ 7601.875p {1*vdd} 7616.875p {0*vdd} 7704.6875p {0*vdd} 7719.6875p {1*vdd}
+ 7837.5p {1*vdd} 7852.5p {0*vdd} 8000.3125p {0*vdd} 8015.3125p {1*vdd}
+ 8133.125p {1*vdd} 8148.125p {0*vdd} 8235.9375p {0*vdd} 8250.9375p {1*vdd}
+ 8368.75p {1*vdd} 8383.75p {0*vdd} 8531.5625p {0*vdd} 8546.5625p {1*vdd}
+ 8664.375p {1*vdd} 8679.375p {0*vdd} 8767.1875p {0*vdd} 8782.1875p {1*vdd}
+ 8900p {1*vdd} 8915p {0*vdd} 9032.8125p {0*vdd} 9047.8125p {1*vdd} 15437.8125p {1*vdd}
+ 15452.8125p {0*vdd} 15570.625p {0*vdd} 15585.625p {1*vdd} 15673.4375p {1*vdd}
+ 15688.4375p {0*vdd} 15806.25p {0*vdd} 15821.25p {1*vdd} 15969.0625p {1*vdd}
+ 15984.0625p {0*vdd} 16101.875p {0*vdd} 16116.875p {1*vdd} 16204.6875p {1*vdd}
+ 16219.6875p {0*vdd} 16337.5p {0*vdd} 16352.5p {1*vdd} 16500.3125p {1*vdd}
+ 16515.3125p {0*vdd} 16633.125p {0*vdd} 16648.125p {1*vdd} 16735.9375p {1*vdd}
+ 16750.9375p {0*vdd} 16868.75p {0*vdd} 16883.75p {1*vdd} 17031.5625p {1*vdd}
+ 17046.5625p {0*vdd} 17164.375p {0*vdd} 17179.375p {1*vdd} 17267.1875p {1*vdd}
+ 17282.1875p {0*vdd} 17400p {0*vdd} 17415p {1*vdd} 17695.625p {1*vdd} 17710.625p {0*vdd}
+ 17828.4375p {0*vdd} 17843.4375p {1*vdd} 17931.25p {1*vdd} 17946.25p {0*vdd}
+ 18064.0625p {0*vdd} 18079.0625p {1*vdd} 18226.875p {1*vdd} 18241.875p {0*vdd}
+ 18359.6875p {0*vdd} 18374.6875p {1*vdd} 18462.5p {1*vdd} 18477.5p {0*vdd}
+ 18595.3125p {0*vdd} 18610.3125p {1*vdd} 18758.125p {1*vdd} 18773.125p {0*vdd}
+ 18890.9375p {0*vdd} 18905.9375p {1*vdd} 18993.75p {1*vdd} 19008.75p {0*vdd}
+ 19126.5625p {0*vdd} 19141.5625p {1*vdd} 19289.375p {1*vdd} 19304.375p {0*vdd}
+ 19422.1875p {0*vdd} 19437.1875p {1*vdd} 19525p {1*vdd} 19540p {0*vdd} 19657.8125p {0*vdd}
+ 19672.8125p {1*vdd})
Vt0 t0_src 0 pwl(0p {1*vdd} 6907.8125p {1*vdd} 6922.8125p {0*vdd} 7040.625p {0*vdd}
+ 7055.625p {1*vdd} 7203.4375p {1*vdd} 7218.4375p {0*vdd} 7336.25p {0*vdd}
+ 7351.25p {1*vdd} 7439.0625p {1*vdd} 7454.0625p {0*vdd} 7571.875p {0*vdd}
+ 7586.875p {1*vdd} 7734.6875p {1*vdd} 7749.6875p {0*vdd} 7867.5p {0*vdd}
+ 7882.5p {1*vdd} 7970.3125p {1*vdd} 7985.3125p {0*vdd} 8103.125p {0*vdd}
+ 8118.125p {1*vdd} 8265.9375p {1*vdd} 8280.9375p {0*vdd} 8398.75p {0*vdd}
+ 8413.75p {1*vdd} 8501.5625p {1*vdd} 8516.5625p {0*vdd} 8634.375p {0*vdd}
+ 8649.375p {1*vdd} 8797.1875p {1*vdd} 8812.1875p {0*vdd} 8930p {0*vdd} 8945p {1*vdd}
+ 9032.8125p {1*vdd} 9047.8125p {0*vdd} 9165.625p {0*vdd} 9180.625p {1*vdd}
+ 15407.8125p {1*vdd} 15422.8125p {0*vdd} 15540.625p {0*vdd} 15555.625p {1*vdd}
+ 15703.4375p {1*vdd} 15718.4375p {0*vdd} 15836.25p {0*vdd} 15851.25p {1*vdd}
+ 15939.0625p {1*vdd} 15954.0625p {0*vdd} 16071.875p {0*vdd} 16086.875p {1*vdd}
+ 16234.6875p {1*vdd} 16249.6875p {0*vdd} 16367.5p {0*vdd} 16382.5p {1*vdd}
+ 16470.3125p {1*vdd} 16485.3125p {0*vdd} 16603.125p {0*vdd} 16618.125p {1*vdd}
+ 16765.9375p {1*vdd} 16780.9375p {0*vdd} 16898.75p {0*vdd} 16913.75p {1*vdd}
+ 17001.5625p {1*vdd} 17016.5625p {0*vdd} 17134.375p {0*vdd} 17149.375p {1*vdd}
+ 17297.1875p {1*vdd} 17312.1875p {0*vdd} 17430p {0*vdd} 17445p {1*vdd} 17665.625p {1*vdd}
+ 17680.625p {0*vdd} 17798.4375p {0*vdd} 17813.4375p {1*vdd} 17961.25p {1*vdd}
+ 17976.25p {0*vdd} 18094.0625p {0*vdd} 18109.0625p {1*vdd} 18196.875p {1*vdd}
+ 18211.875p {0*vdd} 18329.6875p {0*vdd} 18344.6875p {1*vdd} 18492.5p {1*vdd}
+ 18507.5p {0*vdd} 18625.3125p {0*vdd} 18640.3125p {1*vdd} 18728.125p {1*vdd}
+ 18743.125p {0*vdd} 18860.9375p {0*vdd} 18875.9375p {1*vdd} 19023.75p {1*vdd}
+ 19038.75p {0*vdd} 19156.5625p {0*vdd} 19171.5625p {1*vdd} 19259.375p {1*vdd}
+ 19274.375p {0*vdd} 19392.1875p {0*vdd} 19407.1875p {1*vdd} 19555p {1*vdd} 19570p {0*vdd}
+ 19687.8125p {0*vdd} 19702.8125p {1*vdd})
Vt1 t1_src 0 pwl(0p {1*vdd} 6775p {1*vdd} 6790p {0*vdd} 9298.4375p {0*vdd}
+ 9313.4375p {1*vdd} 15275p {1*vdd} 15290p {0*vdd} 17532.8125p {0*vdd} 17547.8125p {1*vdd}
+ 17665.625p {1*vdd} 17680.625p {0*vdd} 17798.4375p {0*vdd} 17813.4375p {1*vdd}
+ 17961.25p {1*vdd} 17976.25p {0*vdd} 18094.0625p {0*vdd} 18109.0625p {1*vdd}
+ 18196.875p {1*vdd} 18211.875p {0*vdd} 18329.6875p {0*vdd} 18344.6875p {1*vdd}
+ 18492.5p {1*vdd} 18507.5p {0*vdd} 18625.3125p {0*vdd} 18640.3125p {1*vdd}
+ 18728.125p {1*vdd} 18743.125p {0*vdd} 18860.9375p {0*vdd} 18875.9375p {1*vdd}
+ 19023.75p {1*vdd} 19038.75p {0*vdd} 19156.5625p {0*vdd} 19171.5625p {1*vdd}
+ 19259.375p {1*vdd} 19274.375p {0*vdd} 19392.1875p {0*vdd} 19407.1875p {1*vdd}
+ 19555p {1*vdd} 19570p {0*vdd} 19687.8125p {0*vdd} 19702.8125p {1*vdd})
Vt2 t2_src 0 pwl(0p {1*vdd} 6642.1875p {1*vdd} 6657.1875p {0*vdd} 9431.25p {0*vdd}
+ 9446.25p {1*vdd} 15142.1875p {1*vdd} 15157.1875p {0*vdd})
Vt3 t3_src 0 pwl(0p {1*vdd} 6509.375p {1*vdd} 6524.375p {0*vdd} 9564.0625p {0*vdd}
+ 9579.0625p {1*vdd} 15009.375p {1*vdd} 15024.375p {0*vdd})
Vt4 t4_src 0 pwl(0p {1*vdd} 6376.5625p {1*vdd} 6391.5625p {0*vdd} 9696.875p {0*vdd}
+ 9711.875p {1*vdd} 14876.5625p {1*vdd} 14891.5625p {0*vdd})
Vt5 t5_src 0 pwl(0p {1*vdd} 6243.75p {1*vdd} 6258.75p {0*vdd} 9829.6875p {0*vdd}
+ 9844.6875p {1*vdd} 14743.75p {1*vdd} 14758.75p {0*vdd})
Vt6 t6_src 0 pwl(0p {1*vdd} 6110.9375p {1*vdd} 6125.9375p {0*vdd} 9962.5p {0*vdd}
+ 9977.5p {1*vdd} 14610.9375p {1*vdd} 14625.9375p {0*vdd})
Vt7 t7_src 0 pwl(0p {1*vdd} 5978.125p {1*vdd} 5993.125p {0*vdd} 10095.3125p {0*vdd}
+ 10110.3125p {1*vdd} 14478.125p {1*vdd} 14493.125p {0*vdd})
Vt8 t8_src 0 pwl(0p {1*vdd} 5845.3125p {1*vdd} 5860.3125p {0*vdd} 10228.125p {0*vdd}
+ 10243.125p {1*vdd} 14345.3125p {1*vdd} 14360.3125p {0*vdd})
Vt9 t9_src 0 pwl(0p {1*vdd} 5712.5p {1*vdd} 5727.5p {0*vdd} 10360.9375p {0*vdd}
+ 10375.9375p {1*vdd} 14212.5p {1*vdd} 14227.5p {0*vdd})
Vt10 t10_src 0 pwl(0p {1*vdd} 5579.6875p {1*vdd} 5594.6875p {0*vdd} 10493.75p {0*vdd}
+ 10508.75p {1*vdd} 14079.6875p {1*vdd} 14094.6875p {0*vdd})
Vt11 t11_src 0 pwl(0p {1*vdd} 5446.875p {1*vdd} 5461.875p {0*vdd} 10626.5625p {0*vdd}
+ 10641.5625p {1*vdd} 13946.875p {1*vdd} 13961.875p {0*vdd})
Vt12 t12_src 0 pwl(0p {1*vdd} 5314.0625p {1*vdd} 5329.0625p {0*vdd} 10759.375p {0*vdd}
+ 10774.375p {1*vdd} 13814.0625p {1*vdd} 13829.0625p {0*vdd})
Vt13 t13_src 0 pwl(0p {1*vdd} 5181.25p {1*vdd} 5196.25p {0*vdd} 10892.1875p {0*vdd}
+ 10907.1875p {1*vdd} 13681.25p {1*vdd} 13696.25p {0*vdd})
Vt14 t14_src 0 pwl(0p {0*vdd} 400p {0*vdd} 415p {1*vdd} 532.8125p {1*vdd} 547.8125p {0*vdd}
+ 695.625p {0*vdd} 710.625p {1*vdd} 828.4375p {1*vdd} 843.4375p {0*vdd}
+ 931.25p {0*vdd} 946.25p {1*vdd} 1064.0625p {1*vdd} 1079.0625p {0*vdd}
+ 1226.875p {0*vdd} 1241.875p {1*vdd} 1359.6875p {1*vdd} 1374.6875p {0*vdd}
+ 1462.5p {0*vdd} 1477.5p {1*vdd} 1595.3125p {1*vdd} 1610.3125p {0*vdd}
+ 1758.125p {0*vdd} 1773.125p {1*vdd} 1890.9375p {1*vdd} 1905.9375p {0*vdd}
+ 1993.75p {0*vdd} 2008.75p {1*vdd} 2126.5625p {1*vdd} 2141.5625p {0*vdd}
+ 2289.375p {0*vdd} 2304.375p {1*vdd} 2422.1875p {1*vdd} 2437.1875p {0*vdd} 2525p {0*vdd}
+ 2540p {1*vdd} 5048.4375p {1*vdd} 5063.4375p {0*vdd} 11025p {0*vdd} 11040p {1*vdd}
+ 13548.4375p {1*vdd} 13563.4375p {0*vdd})
Vt15 t15_src 0 pwl(0p {0*vdd} 400p {0*vdd} 415p {1*vdd} 532.8125p {1*vdd} 547.8125p {0*vdd}
+ 695.625p {0*vdd} 710.625p {1*vdd} 828.4375p {1*vdd} 843.4375p {0*vdd}
+ 931.25p {0*vdd} 946.25p {1*vdd} 1064.0625p {1*vdd} 1079.0625p {0*vdd}
+ 1226.875p {0*vdd} 1241.875p {1*vdd} 1359.6875p {1*vdd} 1374.6875p {0*vdd}
+ 1462.5p {0*vdd} 1477.5p {1*vdd} 1595.3125p {1*vdd} 1610.3125p {0*vdd}
+ 1758.125p {0*vdd} 1773.125p {1*vdd} 1890.9375p {1*vdd} 1905.9375p {0*vdd}
+ 1993.75p {0*vdd} 2008.75p {1*vdd} 2126.5625p {1*vdd} 2141.5625p {0*vdd}
+ 2289.375p {0*vdd} 2304.375p {1*vdd} 2422.1875p {1*vdd} 2437.1875p {0*vdd}
+ 2657.8125p {0*vdd} 2672.8125p {1*vdd} 2790.625p {1*vdd} 2805.625p {0*vdd}
+ 2953.4375p {0*vdd} 2968.4375p {1*vdd} 3086.25p {1*vdd} 3101.25p {0*vdd}
+ 3189.0625p {0*vdd} 3204.0625p {1*vdd} 3321.875p {1*vdd} 3336.875p {0*vdd}
+ 3484.6875p {0*vdd} 3499.6875p {1*vdd} 3617.5p {1*vdd} 3632.5p {0*vdd}
+ 3720.3125p {0*vdd} 3735.3125p {1*vdd} 3853.125p {1*vdd} 3868.125p {0*vdd}
+ 4015.9375p {0*vdd} 4030.9375p {1*vdd} 4148.75p {1*vdd} 4163.75p {0*vdd}
+ 4251.5625p {0*vdd} 4266.5625p {1*vdd} 4384.375p {1*vdd} 4399.375p {0*vdd}
+ 4547.1875p {0*vdd} 4562.1875p {1*vdd} 4680p {1*vdd} 4695p {0*vdd} 4782.8125p {0*vdd}
+ 4797.8125p {1*vdd} 4915.625p {1*vdd} 4930.625p {0*vdd} 11157.8125p {0*vdd}
+ 11172.8125p {1*vdd} 11290.625p {1*vdd} 11305.625p {0*vdd} 11453.4375p {0*vdd}
+ 11468.4375p {1*vdd} 11586.25p {1*vdd} 11601.25p {0*vdd} 11689.0625p {0*vdd}
+ 11704.0625p {1*vdd} 11821.875p {1*vdd} 11836.875p {0*vdd} 11984.6875p {0*vdd}
+ 11999.6875p {1*vdd} 12117.5p {1*vdd} 12132.5p {0*vdd} 12220.3125p {0*vdd}
+ 12235.3125p {1*vdd} 12353.125p {1*vdd} 12368.125p {0*vdd} 12515.9375p {0*vdd}
+ 12530.9375p {1*vdd} 12648.75p {1*vdd} 12663.75p {0*vdd} 12751.5625p {0*vdd}
+ 12766.5625p {1*vdd} 12884.375p {1*vdd} 12899.375p {0*vdd} 13047.1875p {0*vdd}
+ 13062.1875p {1*vdd} 13180p {1*vdd} 13195p {0*vdd} 13282.8125p {0*vdd} 13297.8125p {1*vdd}
+ 13415.625p {1*vdd} 13430.625p {0*vdd})
Rsel_e sel_e_src sel_e 1k
Rsel_o sel_o_src sel_o 1k
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k
Rt6 t6_src t6 1k
Rt7 t7_src t7 1k
Rt8 t8_src t8 1k
Rt9 t9_src t9 1k
Rt10 t10_src t10 1k
Rt11 t11_src t11 1k
Rt12 t12_src t12 1k
Rt13 t13_src t13 1k
Rt14 t14_src t14 1k
Rt15 t15_src t15 1k

* D0 SLICE
Xpi_d0 ck0 ck90 ck180 ck270 sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pi_d0 vdd vss rx_pi

* INTERPOLATOR ROUTE
Xri_1 pi_d0 ri_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_2 ri_d0 cb_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}

* CLOCK BUFFER
Xcb_d0 cb_d0 clk_d0 vdd vss rx_clkbuf

* SAMPLER CLOCK ROUTE
Xrc_1 clk_d0 rc_d0_1 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_2 rc_d0_1 rc_d0_2 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_3 rc_d0_2 sam_d0 rx_route scale={wire_scale*wire_scale_clk/1.2}

* Stand-in for the sampler clock pin and the retiming flop clock pins until those blocks exist
Csam_d0 sam_d0 vss {6f*cap_spread}

.tran 1p 20115.6p 0 2p

* EDGE CHECK
* The code ends 48 steps later than it starts, which delays the clock by 48/64 of a period.
.control
run
let period = 125p
let half = v(vdd)[0]/2
let start = 300p
meas tran last_rise when v(sam_d0)=$&half rise=last
meas tran first_rise when v(sam_d0)=$&half rise=1 td=$&start
let shortest_high = period
let shortest_low = period
let rises = 1
let rise_time = first_rise
while rise_time < last_rise
  meas tran fall_time when v(sam_d0)=$&half fall=1 td=$&rise_time
  meas tran next_rise when v(sam_d0)=$&half rise=1 td=$&fall_time
  let shortest_high = min(shortest_high, fall_time - rise_time)
  let shortest_low = min(shortest_low, next_rise - fall_time)
  let rise_time = next_rise
  let rises = rises + 1
end
let turned = 48*period/64
let expected_edges = 1 + floor((last_rise - first_rise - turned)/period + 0.5)
let rising_edges = rises
let lost_edges = expected_edges - rising_edges
let shortest_high_pct = shortest_high/period*100
let shortest_low_pct = shortest_low/period*100
let code_changes = 146
print rising_edges expected_edges lost_edges code_changes shortest_high_pct shortest_low_pct
shell python3 $ROOT/benches/lib/deck_cpu.py
.endc
.end
