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

* The other three slices load each phase with one mux input each; their gates stand in as 1 fF
Cck0 ck0 vss {1f*cap_spread}
Cck90 ck90 vss {1f*cap_spread}
Cck180 ck180 vss {1f*cap_spread}
Cck270 ck270 vss {1f*cap_spread}

* CODE WIRES
* One change every 257.812 ps, so successive changes land 1/16 period later on the clock.
* Each boundary is crossed 16 times, back and forth, with the t wires first and then the
* select wire first, the second group 30 ps late. Between boundaries the code walks one step at a time.
Vsel_e sel_e_src 0 pwl(0p {0*vdd} 430p {0*vdd} 445p {1*vdd} 687.8125p {1*vdd}
+ 702.8125p {0*vdd} 915.6250p {0*vdd} 930.6250p {1*vdd} 1173.4375p {1*vdd}
+ 1188.4375p {0*vdd} 1461.2500p {0*vdd} 1476.2500p {1*vdd} 1719.0625p {1*vdd}
+ 1734.0625p {0*vdd} 1946.8750p {0*vdd} 1961.8750p {1*vdd} 2204.6875p {1*vdd}
+ 2219.6875p {0*vdd} 2492.5000p {0*vdd} 2507.5000p {1*vdd} 2750.3125p {1*vdd}
+ 2765.3125p {0*vdd} 2978.1250p {0*vdd} 2993.1250p {1*vdd} 3235.9375p {1*vdd}
+ 3250.9375p {0*vdd} 3523.7500p {0*vdd} 3538.7500p {1*vdd} 3781.5625p {1*vdd}
+ 3796.5625p {0*vdd} 4009.3750p {0*vdd} 4024.3750p {1*vdd} 4267.1875p {1*vdd}
+ 4282.1875p {0*vdd} 4812.8125p {0*vdd} 4827.8125p {1*vdd} 5070.6250p {1*vdd}
+ 5085.6250p {0*vdd} 5298.4375p {0*vdd} 5313.4375p {1*vdd} 5556.2500p {1*vdd}
+ 5571.2500p {0*vdd} 5844.0625p {0*vdd} 5859.0625p {1*vdd} 6101.8750p {1*vdd}
+ 6116.8750p {0*vdd} 6329.6875p {0*vdd} 6344.6875p {1*vdd} 6587.5000p {1*vdd}
+ 6602.5000p {0*vdd} 6875.3125p {0*vdd} 6890.3125p {1*vdd} 7133.1250p {1*vdd}
+ 7148.1250p {0*vdd} 7360.9375p {0*vdd} 7375.9375p {1*vdd} 7618.7500p {1*vdd}
+ 7633.7500p {0*vdd} 7906.5625p {0*vdd} 7921.5625p {1*vdd} 8164.3750p {1*vdd}
+ 8179.3750p {0*vdd} 8392.1875p {0*vdd} 8407.1875p {1*vdd} 8650p {1*vdd} 8665p {0*vdd}
+ 8907.8125p {0*vdd} 8922.8125p {1*vdd} 21312.8125p {1*vdd} 21327.8125p {0*vdd}
+ 21570.6250p {0*vdd} 21585.6250p {1*vdd} 21798.4375p {1*vdd} 21813.4375p {0*vdd}
+ 22056.2500p {0*vdd} 22071.2500p {1*vdd} 22344.0625p {1*vdd} 22359.0625p {0*vdd}
+ 22601.8750p {0*vdd} 22616.8750p {1*vdd} 22829.6875p {1*vdd} 22844.6875p {0*vdd}
+ 23087.5000p {0*vdd} 23102.5000p {1*vdd} 23375.3125p {1*vdd} 23390.3125p {0*vdd}
+ 23633.1250p {0*vdd} 23648.1250p {1*vdd} 23860.9375p {1*vdd} 23875.9375p {0*vdd}
+ 24118.7500p {0*vdd} 24133.7500p {1*vdd} 24406.5625p {1*vdd} 24421.5625p {0*vdd}
+ 24664.3750p {0*vdd} 24679.3750p {1*vdd} 24892.1875p {1*vdd} 24907.1875p {0*vdd}
+ 25150p {0*vdd} 25165p {1*vdd} 25407.8125p {1*vdd} 25422.8125p {0*vdd})
Vsel_o sel_o_src 0 pwl(0p {0*vdd} 13062.8125p {0*vdd} 13077.8125p {1*vdd}
+ 13320.6250p {1*vdd} 13335.6250p {0*vdd} 13548.4375p {0*vdd} 13563.4375p {1*vdd}
+ 13806.2500p {1*vdd} 13821.2500p {0*vdd} 14094.0625p {0*vdd} 14109.0625p {1*vdd}
+ 14351.8750p {1*vdd} 14366.8750p {0*vdd} 14579.6875p {0*vdd} 14594.6875p {1*vdd}
+ 14837.5000p {1*vdd} 14852.5000p {0*vdd} 15125.3125p {0*vdd} 15140.3125p {1*vdd}
+ 15383.1250p {1*vdd} 15398.1250p {0*vdd} 15610.9375p {0*vdd} 15625.9375p {1*vdd}
+ 15868.7500p {1*vdd} 15883.7500p {0*vdd} 16156.5625p {0*vdd} 16171.5625p {1*vdd}
+ 16414.3750p {1*vdd} 16429.3750p {0*vdd} 16642.1875p {0*vdd} 16657.1875p {1*vdd}
+ 16900p {1*vdd} 16915p {0*vdd} 17157.8125p {0*vdd} 17172.8125p {1*vdd} 29562.8125p {1*vdd}
+ 29577.8125p {0*vdd} 29820.6250p {0*vdd} 29835.6250p {1*vdd} 30048.4375p {1*vdd}
+ 30063.4375p {0*vdd} 30306.2500p {0*vdd} 30321.2500p {1*vdd} 30594.0625p {1*vdd}
+ 30609.0625p {0*vdd} 30851.8750p {0*vdd} 30866.8750p {1*vdd} 31079.6875p {1*vdd}
+ 31094.6875p {0*vdd} 31337.5000p {0*vdd} 31352.5000p {1*vdd} 31625.3125p {1*vdd}
+ 31640.3125p {0*vdd} 31883.1250p {0*vdd} 31898.1250p {1*vdd} 32110.9375p {1*vdd}
+ 32125.9375p {0*vdd} 32368.7500p {0*vdd} 32383.7500p {1*vdd} 32656.5625p {1*vdd}
+ 32671.5625p {0*vdd} 32914.3750p {0*vdd} 32929.3750p {1*vdd} 33142.1875p {1*vdd}
+ 33157.1875p {0*vdd} 33400p {0*vdd} 33415p {1*vdd} 33945.6250p {1*vdd} 33960.6250p {0*vdd}
+ 34203.4375p {0*vdd} 34218.4375p {1*vdd} 34431.2500p {1*vdd} 34446.2500p {0*vdd}
+ 34689.0625p {0*vdd} 34704.0625p {1*vdd} 34976.8750p {1*vdd} 34991.8750p {0*vdd}
+ 35234.6875p {0*vdd} 35249.6875p {1*vdd} 35462.5000p {1*vdd} 35477.5000p {0*vdd}
+ 35720.3125p {0*vdd} 35735.3125p {1*vdd} 36008.1250p {1*vdd} 36023.1250p {0*vdd}
+ 36265.9375p {0*vdd} 36280.9375p {1*vdd} 36493.7500p {1*vdd} 36508.7500p {0*vdd}
+ 36751.5625p {0*vdd} 36766.5625p {1*vdd} 37039.3750p {1*vdd} 37054.3750p {0*vdd}
+ 37297.1875p {0*vdd} 37312.1875p {1*vdd} 37525p {1*vdd} 37540p {0*vdd} 37782.8125p {0*vdd}
+ 37797.8125p {1*vdd})
Vt0 t0_src 0 pwl(0p {1*vdd} 13032.8125p {1*vdd} 13047.8125p {0*vdd} 13290.6250p {0*vdd}
+ 13305.6250p {1*vdd} 13578.4375p {1*vdd} 13593.4375p {0*vdd} 13836.2500p {0*vdd}
+ 13851.2500p {1*vdd} 14064.0625p {1*vdd} 14079.0625p {0*vdd} 14321.8750p {0*vdd}
+ 14336.8750p {1*vdd} 14609.6875p {1*vdd} 14624.6875p {0*vdd} 14867.5000p {0*vdd}
+ 14882.5000p {1*vdd} 15095.3125p {1*vdd} 15110.3125p {0*vdd} 15353.1250p {0*vdd}
+ 15368.1250p {1*vdd} 15640.9375p {1*vdd} 15655.9375p {0*vdd} 15898.7500p {0*vdd}
+ 15913.7500p {1*vdd} 16126.5625p {1*vdd} 16141.5625p {0*vdd} 16384.3750p {0*vdd}
+ 16399.3750p {1*vdd} 16672.1875p {1*vdd} 16687.1875p {0*vdd} 16930p {0*vdd} 16945p {1*vdd}
+ 17157.8125p {1*vdd} 17172.8125p {0*vdd} 17415.6250p {0*vdd} 17430.6250p {1*vdd}
+ 29532.8125p {1*vdd} 29547.8125p {0*vdd} 29790.6250p {0*vdd} 29805.6250p {1*vdd}
+ 30078.4375p {1*vdd} 30093.4375p {0*vdd} 30336.2500p {0*vdd} 30351.2500p {1*vdd}
+ 30564.0625p {1*vdd} 30579.0625p {0*vdd} 30821.8750p {0*vdd} 30836.8750p {1*vdd}
+ 31109.6875p {1*vdd} 31124.6875p {0*vdd} 31367.5000p {0*vdd} 31382.5000p {1*vdd}
+ 31595.3125p {1*vdd} 31610.3125p {0*vdd} 31853.1250p {0*vdd} 31868.1250p {1*vdd}
+ 32140.9375p {1*vdd} 32155.9375p {0*vdd} 32398.7500p {0*vdd} 32413.7500p {1*vdd}
+ 32626.5625p {1*vdd} 32641.5625p {0*vdd} 32884.3750p {0*vdd} 32899.3750p {1*vdd}
+ 33172.1875p {1*vdd} 33187.1875p {0*vdd} 33430p {0*vdd} 33445p {1*vdd} 33915.6250p {1*vdd}
+ 33930.6250p {0*vdd} 34173.4375p {0*vdd} 34188.4375p {1*vdd} 34461.2500p {1*vdd}
+ 34476.2500p {0*vdd} 34719.0625p {0*vdd} 34734.0625p {1*vdd} 34946.8750p {1*vdd}
+ 34961.8750p {0*vdd} 35204.6875p {0*vdd} 35219.6875p {1*vdd} 35492.5000p {1*vdd}
+ 35507.5000p {0*vdd} 35750.3125p {0*vdd} 35765.3125p {1*vdd} 35978.1250p {1*vdd}
+ 35993.1250p {0*vdd} 36235.9375p {0*vdd} 36250.9375p {1*vdd} 36523.7500p {1*vdd}
+ 36538.7500p {0*vdd} 36781.5625p {0*vdd} 36796.5625p {1*vdd} 37009.3750p {1*vdd}
+ 37024.3750p {0*vdd} 37267.1875p {0*vdd} 37282.1875p {1*vdd} 37555p {1*vdd} 37570p {0*vdd}
+ 37812.8125p {0*vdd} 37827.8125p {1*vdd})
Vt1 t1_src 0 pwl(0p {1*vdd} 12775p {1*vdd} 12790p {0*vdd} 17673.4375p {0*vdd}
+ 17688.4375p {1*vdd} 29275p {1*vdd} 29290p {0*vdd} 33657.8125p {0*vdd} 33672.8125p {1*vdd}
+ 33915.6250p {1*vdd} 33930.6250p {0*vdd} 34173.4375p {0*vdd} 34188.4375p {1*vdd}
+ 34461.2500p {1*vdd} 34476.2500p {0*vdd} 34719.0625p {0*vdd} 34734.0625p {1*vdd}
+ 34946.8750p {1*vdd} 34961.8750p {0*vdd} 35204.6875p {0*vdd} 35219.6875p {1*vdd}
+ 35492.5000p {1*vdd} 35507.5000p {0*vdd} 35750.3125p {0*vdd} 35765.3125p {1*vdd}
+ 35978.1250p {1*vdd} 35993.1250p {0*vdd} 36235.9375p {0*vdd} 36250.9375p {1*vdd}
+ 36523.7500p {1*vdd} 36538.7500p {0*vdd} 36781.5625p {0*vdd} 36796.5625p {1*vdd}
+ 37009.3750p {1*vdd} 37024.3750p {0*vdd} 37267.1875p {0*vdd} 37282.1875p {1*vdd}
+ 37555p {1*vdd} 37570p {0*vdd} 37812.8125p {0*vdd} 37827.8125p {1*vdd})
Vt2 t2_src 0 pwl(0p {1*vdd} 12517.1875p {1*vdd} 12532.1875p {0*vdd} 17931.2500p {0*vdd}
+ 17946.2500p {1*vdd} 29017.1875p {1*vdd} 29032.1875p {0*vdd})
Vt3 t3_src 0 pwl(0p {1*vdd} 12259.3750p {1*vdd} 12274.3750p {0*vdd} 18189.0625p {0*vdd}
+ 18204.0625p {1*vdd} 28759.3750p {1*vdd} 28774.3750p {0*vdd})
Vt4 t4_src 0 pwl(0p {1*vdd} 12001.5625p {1*vdd} 12016.5625p {0*vdd} 18446.8750p {0*vdd}
+ 18461.8750p {1*vdd} 28501.5625p {1*vdd} 28516.5625p {0*vdd})
Vt5 t5_src 0 pwl(0p {1*vdd} 11743.7500p {1*vdd} 11758.7500p {0*vdd} 18704.6875p {0*vdd}
+ 18719.6875p {1*vdd} 28243.7500p {1*vdd} 28258.7500p {0*vdd})
Vt6 t6_src 0 pwl(0p {1*vdd} 11485.9375p {1*vdd} 11500.9375p {0*vdd} 18962.5000p {0*vdd}
+ 18977.5000p {1*vdd} 27985.9375p {1*vdd} 28000.9375p {0*vdd})
Vt7 t7_src 0 pwl(0p {1*vdd} 11228.1250p {1*vdd} 11243.1250p {0*vdd} 19220.3125p {0*vdd}
+ 19235.3125p {1*vdd} 27728.1250p {1*vdd} 27743.1250p {0*vdd})
Vt8 t8_src 0 pwl(0p {1*vdd} 10970.3125p {1*vdd} 10985.3125p {0*vdd} 19478.1250p {0*vdd}
+ 19493.1250p {1*vdd} 27470.3125p {1*vdd} 27485.3125p {0*vdd})
Vt9 t9_src 0 pwl(0p {1*vdd} 10712.5000p {1*vdd} 10727.5000p {0*vdd} 19735.9375p {0*vdd}
+ 19750.9375p {1*vdd} 27212.5000p {1*vdd} 27227.5000p {0*vdd})
Vt10 t10_src 0 pwl(0p {1*vdd} 10454.6875p {1*vdd} 10469.6875p {0*vdd} 19993.7500p {0*vdd}
+ 20008.7500p {1*vdd} 26954.6875p {1*vdd} 26969.6875p {0*vdd})
Vt11 t11_src 0 pwl(0p {1*vdd} 10196.8750p {1*vdd} 10211.8750p {0*vdd} 20251.5625p {0*vdd}
+ 20266.5625p {1*vdd} 26696.8750p {1*vdd} 26711.8750p {0*vdd})
Vt12 t12_src 0 pwl(0p {1*vdd} 9939.0625p {1*vdd} 9954.0625p {0*vdd} 20509.3750p {0*vdd}
+ 20524.3750p {1*vdd} 26439.0625p {1*vdd} 26454.0625p {0*vdd})
Vt13 t13_src 0 pwl(0p {1*vdd} 9681.2500p {1*vdd} 9696.2500p {0*vdd} 20767.1875p {0*vdd}
+ 20782.1875p {1*vdd} 26181.2500p {1*vdd} 26196.2500p {0*vdd})
Vt14 t14_src 0 pwl(0p {0*vdd} 400p {0*vdd} 415p {1*vdd} 657.8125p {1*vdd} 672.8125p {0*vdd}
+ 945.6250p {0*vdd} 960.6250p {1*vdd} 1203.4375p {1*vdd} 1218.4375p {0*vdd}
+ 1431.2500p {0*vdd} 1446.2500p {1*vdd} 1689.0625p {1*vdd} 1704.0625p {0*vdd}
+ 1976.8750p {0*vdd} 1991.8750p {1*vdd} 2234.6875p {1*vdd} 2249.6875p {0*vdd}
+ 2462.5000p {0*vdd} 2477.5000p {1*vdd} 2720.3125p {1*vdd} 2735.3125p {0*vdd}
+ 3008.1250p {0*vdd} 3023.1250p {1*vdd} 3265.9375p {1*vdd} 3280.9375p {0*vdd}
+ 3493.7500p {0*vdd} 3508.7500p {1*vdd} 3751.5625p {1*vdd} 3766.5625p {0*vdd}
+ 4039.3750p {0*vdd} 4054.3750p {1*vdd} 4297.1875p {1*vdd} 4312.1875p {0*vdd} 4525p {0*vdd}
+ 4540p {1*vdd} 9423.4375p {1*vdd} 9438.4375p {0*vdd} 21025p {0*vdd} 21040p {1*vdd}
+ 25923.4375p {1*vdd} 25938.4375p {0*vdd})
Vt15 t15_src 0 pwl(0p {0*vdd} 400p {0*vdd} 415p {1*vdd} 657.8125p {1*vdd} 672.8125p {0*vdd}
+ 945.6250p {0*vdd} 960.6250p {1*vdd} 1203.4375p {1*vdd} 1218.4375p {0*vdd}
+ 1431.2500p {0*vdd} 1446.2500p {1*vdd} 1689.0625p {1*vdd} 1704.0625p {0*vdd}
+ 1976.8750p {0*vdd} 1991.8750p {1*vdd} 2234.6875p {1*vdd} 2249.6875p {0*vdd}
+ 2462.5000p {0*vdd} 2477.5000p {1*vdd} 2720.3125p {1*vdd} 2735.3125p {0*vdd}
+ 3008.1250p {0*vdd} 3023.1250p {1*vdd} 3265.9375p {1*vdd} 3280.9375p {0*vdd}
+ 3493.7500p {0*vdd} 3508.7500p {1*vdd} 3751.5625p {1*vdd} 3766.5625p {0*vdd}
+ 4039.3750p {0*vdd} 4054.3750p {1*vdd} 4297.1875p {1*vdd} 4312.1875p {0*vdd}
+ 4782.8125p {0*vdd} 4797.8125p {1*vdd} 5040.6250p {1*vdd} 5055.6250p {0*vdd}
+ 5328.4375p {0*vdd} 5343.4375p {1*vdd} 5586.2500p {1*vdd} 5601.2500p {0*vdd}
+ 5814.0625p {0*vdd} 5829.0625p {1*vdd} 6071.8750p {1*vdd} 6086.8750p {0*vdd}
+ 6359.6875p {0*vdd} 6374.6875p {1*vdd} 6617.5000p {1*vdd} 6632.5000p {0*vdd}
+ 6845.3125p {0*vdd} 6860.3125p {1*vdd} 7103.1250p {1*vdd} 7118.1250p {0*vdd}
+ 7390.9375p {0*vdd} 7405.9375p {1*vdd} 7648.7500p {1*vdd} 7663.7500p {0*vdd}
+ 7876.5625p {0*vdd} 7891.5625p {1*vdd} 8134.3750p {1*vdd} 8149.3750p {0*vdd}
+ 8422.1875p {0*vdd} 8437.1875p {1*vdd} 8680p {1*vdd} 8695p {0*vdd} 8907.8125p {0*vdd}
+ 8922.8125p {1*vdd} 9165.6250p {1*vdd} 9180.6250p {0*vdd} 21282.8125p {0*vdd}
+ 21297.8125p {1*vdd} 21540.6250p {1*vdd} 21555.6250p {0*vdd} 21828.4375p {0*vdd}
+ 21843.4375p {1*vdd} 22086.2500p {1*vdd} 22101.2500p {0*vdd} 22314.0625p {0*vdd}
+ 22329.0625p {1*vdd} 22571.8750p {1*vdd} 22586.8750p {0*vdd} 22859.6875p {0*vdd}
+ 22874.6875p {1*vdd} 23117.5000p {1*vdd} 23132.5000p {0*vdd} 23345.3125p {0*vdd}
+ 23360.3125p {1*vdd} 23603.1250p {1*vdd} 23618.1250p {0*vdd} 23890.9375p {0*vdd}
+ 23905.9375p {1*vdd} 24148.7500p {1*vdd} 24163.7500p {0*vdd} 24376.5625p {0*vdd}
+ 24391.5625p {1*vdd} 24634.3750p {1*vdd} 24649.3750p {0*vdd} 24922.1875p {0*vdd}
+ 24937.1875p {1*vdd} 25180p {1*vdd} 25195p {0*vdd} 25407.8125p {0*vdd} 25422.8125p {1*vdd}
+ 25665.6250p {1*vdd} 25680.6250p {0*vdd})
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

.tran 1p 38240.6p 0 2p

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
.endc
.end
