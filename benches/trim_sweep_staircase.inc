* trim staircase sources, written by scripts/staircase_deck.py from saptrim/staircase.py
* codes 8 to 24 dwell 6 ns and the others 3 ns, from 205.0000n to 352.0000n
.csparam sweep_stop=3.5300e-07
vburst clk_burst 0 pwl(
+ 0.0000n 0 205.0000n 0 205.1000n {vdd} 206.5000n {vdd} 206.6000n 0 208.0000n 0
+ 208.1000n {vdd} 209.5000n {vdd} 209.6000n 0 211.0000n 0 211.1000n {vdd} 212.5000n {vdd}
+ 212.6000n 0 214.0000n 0 214.1000n {vdd} 215.5000n {vdd} 215.6000n 0 217.0000n 0
+ 217.1000n {vdd} 218.5000n {vdd} 218.6000n 0 220.0000n 0 220.1000n {vdd} 221.5000n {vdd}
+ 221.6000n 0 223.0000n 0 223.1000n {vdd} 224.5000n {vdd} 224.6000n 0 226.0000n 0
+ 226.1000n {vdd} 227.5000n {vdd} 227.6000n 0 229.0000n 0 229.1000n {vdd} 232.0000n {vdd}
+ 232.1000n 0 235.0000n 0 235.1000n {vdd} 238.0000n {vdd} 238.1000n 0 241.0000n 0
+ 241.1000n {vdd} 244.0000n {vdd} 244.1000n 0 247.0000n 0 247.1000n {vdd} 250.0000n {vdd}
+ 250.1000n 0 253.0000n 0 253.1000n {vdd} 256.0000n {vdd} 256.1000n 0 259.0000n 0
+ 259.1000n {vdd} 262.0000n {vdd} 262.1000n 0 265.0000n 0 265.1000n {vdd} 268.0000n {vdd}
+ 268.1000n 0 271.0000n 0 271.1000n {vdd} 274.0000n {vdd} 274.1000n 0 277.0000n 0
+ 277.1000n {vdd} 280.0000n {vdd} 280.1000n 0 283.0000n 0 283.1000n {vdd} 286.0000n {vdd}
+ 286.1000n 0 289.0000n 0 289.1000n {vdd} 292.0000n {vdd} 292.1000n 0 295.0000n 0
+ 295.1000n {vdd} 298.0000n {vdd} 298.1000n 0 301.0000n 0 301.1000n {vdd} 304.0000n {vdd}
+ 304.1000n 0 307.0000n 0 307.1000n {vdd} 310.0000n {vdd} 310.1000n 0 313.0000n 0
+ 313.1000n {vdd} 316.0000n {vdd} 316.1000n 0 319.0000n 0 319.1000n {vdd} 322.0000n {vdd}
+ 322.1000n 0 325.0000n 0 325.1000n {vdd} 328.0000n {vdd} 328.1000n 0 331.0000n 0
+ 331.1000n {vdd} 332.5000n {vdd} 332.6000n 0 334.0000n 0 334.1000n {vdd} 335.5000n {vdd}
+ 335.6000n 0 337.0000n 0 337.1000n {vdd} 338.5000n {vdd} 338.6000n 0 340.0000n 0
+ 340.1000n {vdd} 341.5000n {vdd} 341.6000n 0 343.0000n 0 343.1000n {vdd} 344.5000n {vdd}
+ 344.6000n 0 346.0000n 0 346.1000n {vdd} 347.5000n {vdd} 347.6000n 0 349.0000n 0
+ 349.1000n {vdd} 350.5000n {vdd} 350.6000n 0
+ )
vtest_code0 test_code0 0 pwl(
+ 0.0000n 0 206.5000n 0 206.6000n {vdd} 209.5000n {vdd} 209.6000n 0 212.5000n 0
+ 212.6000n {vdd} 215.5000n {vdd} 215.6000n 0 218.5000n 0 218.6000n {vdd} 221.5000n {vdd}
+ 221.6000n 0 224.5000n 0 224.6000n {vdd} 227.5000n {vdd} 227.6000n 0 233.5000n 0
+ 233.6000n {vdd} 239.5000n {vdd} 239.6000n 0 245.5000n 0 245.6000n {vdd} 251.5000n {vdd}
+ 251.6000n 0 257.5000n 0 257.6000n {vdd} 263.5000n {vdd} 263.6000n 0 269.5000n 0
+ 269.6000n {vdd} 275.5000n {vdd} 275.6000n 0 281.5000n 0 281.6000n {vdd} 287.5000n {vdd}
+ 287.6000n 0 293.5000n 0 293.6000n {vdd} 299.5000n {vdd} 299.6000n 0 305.5000n 0
+ 305.6000n {vdd} 311.5000n {vdd} 311.6000n 0 317.5000n 0 317.6000n {vdd} 323.5000n {vdd}
+ 323.6000n 0 329.5000n 0 329.6000n {vdd} 332.5000n {vdd} 332.6000n 0 335.5000n 0
+ 335.6000n {vdd} 338.5000n {vdd} 338.6000n 0 341.5000n 0 341.6000n {vdd} 344.5000n {vdd}
+ 344.6000n 0 347.5000n 0 347.6000n {vdd}
+ )
vtest_code1 test_code1 0 pwl(
+ 0.0000n 0 209.5000n 0 209.6000n {vdd} 215.5000n {vdd} 215.6000n 0 221.5000n 0
+ 221.6000n {vdd} 227.5000n {vdd} 227.6000n 0 239.5000n 0 239.6000n {vdd} 251.5000n {vdd}
+ 251.6000n 0 263.5000n 0 263.6000n {vdd} 275.5000n {vdd} 275.6000n 0 287.5000n 0
+ 287.6000n {vdd} 299.5000n {vdd} 299.6000n 0 311.5000n 0 311.6000n {vdd} 323.5000n {vdd}
+ 323.6000n 0 332.5000n 0 332.6000n {vdd} 338.5000n {vdd} 338.6000n 0 344.5000n 0
+ 344.6000n {vdd}
+ )
vtest_code2 test_code2 0 pwl(
+ 0.0000n 0 215.5000n 0 215.6000n {vdd} 227.5000n {vdd} 227.6000n 0 251.5000n 0
+ 251.6000n {vdd} 275.5000n {vdd} 275.6000n 0 299.5000n 0 299.6000n {vdd} 323.5000n {vdd}
+ 323.6000n 0 338.5000n 0 338.6000n {vdd}
+ )
vtest_code3 test_code3 0 pwl(
+ 0.0000n 0 227.5000n 0 227.6000n {vdd} 275.5000n {vdd} 275.6000n 0 323.5000n 0
+ 323.6000n {vdd}
+ )
vtest_code4 test_code4 0 pwl(
+ 0.0000n 0 275.5000n 0 275.6000n {vdd}
+ )
