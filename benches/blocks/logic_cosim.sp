idac_digital co-simulation bench

.include $ROOT/spice/idac_digital_cosim.sp
.param vdd_logic=1.2

* Logic supply
vvdd vdd 0 {vdd_logic}
vvss vss 0 0

* Update clock at 100 MHz, first rising edge at 5 ns
vclkd clkd 0 pulse(0 {vdd_logic} 5n 0.1n 0.1n 4.9n 10n)

* Hold reset from t = 0 and release it between clock edges
vrst rst_n 0 pwl(0 0 12n 0 12.1n {vdd_logic})

* Hold the test inputs low
vtest_en test_en 0 0
vtest_clk test_clk 0 0

* Launch the codes 1.5 ns ahead of each CLKD rising edge, as the user's CLK does
* The first code is present during reset, so the enables must ignore it.
* codes: 682 1023 0 512 511 31 32 992 341 682 1 33
vcode0 code0 0 pwl(0 0 13.5n 0 13.6n {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 63.5n {vdd_logic} 63.6n 0 83.5n 0 83.6n {vdd_logic} 93.5n {vdd_logic} 93.6n 0 103.5n 0 103.6n {vdd_logic})
vcode1 code1 0 pwl(0 {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 63.5n {vdd_logic} 63.6n 0 93.5n 0 93.6n {vdd_logic} 103.5n {vdd_logic} 103.6n 0)
vcode2 code2 0 pwl(0 0 13.5n 0 13.6n {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 63.5n {vdd_logic} 63.6n 0 83.5n 0 83.6n {vdd_logic} 93.5n {vdd_logic} 93.6n 0)
vcode3 code3 0 pwl(0 {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 63.5n {vdd_logic} 63.6n 0 93.5n 0 93.6n {vdd_logic} 103.5n {vdd_logic} 103.6n 0)
vcode4 code4 0 pwl(0 0 13.5n 0 13.6n {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 63.5n {vdd_logic} 63.6n 0 83.5n 0 83.6n {vdd_logic} 93.5n {vdd_logic} 93.6n 0)
vcode5 code5 0 pwl(0 {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 53.5n {vdd_logic} 53.6n 0 63.5n 0 63.6n {vdd_logic} 83.5n {vdd_logic} 83.6n 0 93.5n 0 93.6n {vdd_logic} 103.5n {vdd_logic} 103.6n 0 113.5n 0 113.6n {vdd_logic})
vcode6 code6 0 pwl(0 0 13.5n 0 13.6n {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 53.5n {vdd_logic} 53.6n 0 73.5n 0 73.6n {vdd_logic} 93.5n {vdd_logic} 93.6n 0)
vcode7 code7 0 pwl(0 {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 53.5n {vdd_logic} 53.6n 0 73.5n 0 73.6n {vdd_logic} 83.5n {vdd_logic} 83.6n 0 93.5n 0 93.6n {vdd_logic} 103.5n {vdd_logic} 103.6n 0)
vcode8 code8 0 pwl(0 0 13.5n 0 13.6n {vdd_logic} 23.5n {vdd_logic} 23.6n 0 43.5n 0 43.6n {vdd_logic} 53.5n {vdd_logic} 53.6n 0 73.5n 0 73.6n {vdd_logic} 93.5n {vdd_logic} 93.6n 0)
vcode9 code9 0 pwl(0 {vdd_logic} 23.5n {vdd_logic} 23.6n 0 33.5n 0 33.6n {vdd_logic} 43.5n {vdd_logic} 43.6n 0 73.5n 0 73.6n {vdd_logic} 83.5n {vdd_logic} 83.6n 0 93.5n 0 93.6n {vdd_logic} 103.5n {vdd_logic} 103.6n 0)

xlogic vdd vss clkd rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ test_en test_clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+ en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
+ test_busy idac_digital_cosim vdd_logic={vdd_logic}

.control
set num_threads=1
save vdd clkd rst_n test_busy en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
tran 10p 138.5n

* Read the enables as logic levels
let half = v(vdd) / 2
let margin = v(vdd) / 10
let high0 = v(en0) gt half
let high1 = v(en1) gt half
let high2 = v(en2) gt half
let high3 = v(en3) gt half
let high4 = v(en4) gt half
let high5 = v(en5) gt half
let high6 = v(en6) gt half
let high7 = v(en7) gt half
let high8 = v(en8) gt half
let high9 = v(en9) gt half
let high10 = v(en10) gt half
let high11 = v(en11) gt half
let high12 = v(en12) gt half
let high13 = v(en13) gt half
let high14 = v(en14) gt half
let high15 = v(en15) gt half
let high16 = v(en16) gt half
let high17 = v(en17) gt half
let high18 = v(en18) gt half
let high19 = v(en19) gt half
let high20 = v(en20) gt half
let high21 = v(en21) gt half
let high22 = v(en22) gt half
let high23 = v(en23) gt half
let high24 = v(en24) gt half
let high25 = v(en25) gt half
let high26 = v(en26) gt half
let high27 = v(en27) gt half
let high28 = v(en28) gt half
let high29 = v(en29) gt half
let high30 = v(en30) gt half
let high31 = v(en31) gt half
let high32 = v(en32) gt half
let high33 = v(en33) gt half
let high34 = v(en34) gt half
let high35 = v(en35) gt half
let unary = high0 + high1 + high2 + high3 + high4 + high5 + high6 + high7 + high8 + high9 + high10 + high11 + high12 + high13 + high14 + high15 + high16 + high17 + high18 + high19 + high20 + high21 + high22 + high23 + high24 + high25 + high26 + high27 + high28 + high29 + high30
let binary = 1*high31 + 2*high32 + 4*high33 + 8*high34 + 16*high35
let seen = 32*unary + binary

* Flag bubbles, enables away from both rails and a raised TEST_BUSY
let bubbles = (high1 gt high0) + (high2 gt high1) + (high3 gt high2) + (high4 gt high3) + (high5 gt high4) + (high6 gt high5) + (high7 gt high6) + (high8 gt high7) + (high9 gt high8) + (high10 gt high9) + (high11 gt high10) + (high12 gt high11) + (high13 gt high12) + (high14 gt high13) + (high15 gt high14) + (high16 gt high15) + (high17 gt high16) + (high18 gt high17) + (high19 gt high18) + (high20 gt high19) + (high21 gt high20) + (high22 gt high21) + (high23 gt high22) + (high24 gt high23) + (high25 gt high24) + (high26 gt high25) + (high27 gt high26) + (high28 gt high27) + (high29 gt high28) + (high30 gt high29)
let between = ((v(en0) gt margin) and (v(en0) lt v(vdd) - margin)) + ((v(en1) gt margin) and (v(en1) lt v(vdd) - margin)) + ((v(en2) gt margin) and (v(en2) lt v(vdd) - margin)) + ((v(en3) gt margin) and (v(en3) lt v(vdd) - margin)) + ((v(en4) gt margin) and (v(en4) lt v(vdd) - margin)) + ((v(en5) gt margin) and (v(en5) lt v(vdd) - margin)) + ((v(en6) gt margin) and (v(en6) lt v(vdd) - margin)) + ((v(en7) gt margin) and (v(en7) lt v(vdd) - margin)) + ((v(en8) gt margin) and (v(en8) lt v(vdd) - margin)) + ((v(en9) gt margin) and (v(en9) lt v(vdd) - margin)) + ((v(en10) gt margin) and (v(en10) lt v(vdd) - margin)) + ((v(en11) gt margin) and (v(en11) lt v(vdd) - margin)) + ((v(en12) gt margin) and (v(en12) lt v(vdd) - margin)) + ((v(en13) gt margin) and (v(en13) lt v(vdd) - margin)) + ((v(en14) gt margin) and (v(en14) lt v(vdd) - margin)) + ((v(en15) gt margin) and (v(en15) lt v(vdd) - margin)) + ((v(en16) gt margin) and (v(en16) lt v(vdd) - margin)) + ((v(en17) gt margin) and (v(en17) lt v(vdd) - margin)) + ((v(en18) gt margin) and (v(en18) lt v(vdd) - margin)) + ((v(en19) gt margin) and (v(en19) lt v(vdd) - margin)) + ((v(en20) gt margin) and (v(en20) lt v(vdd) - margin)) + ((v(en21) gt margin) and (v(en21) lt v(vdd) - margin)) + ((v(en22) gt margin) and (v(en22) lt v(vdd) - margin)) + ((v(en23) gt margin) and (v(en23) lt v(vdd) - margin)) + ((v(en24) gt margin) and (v(en24) lt v(vdd) - margin)) + ((v(en25) gt margin) and (v(en25) lt v(vdd) - margin)) + ((v(en26) gt margin) and (v(en26) lt v(vdd) - margin)) + ((v(en27) gt margin) and (v(en27) lt v(vdd) - margin)) + ((v(en28) gt margin) and (v(en28) lt v(vdd) - margin)) + ((v(en29) gt margin) and (v(en29) lt v(vdd) - margin)) + ((v(en30) gt margin) and (v(en30) lt v(vdd) - margin)) + ((v(en31) gt margin) and (v(en31) lt v(vdd) - margin)) + ((v(en32) gt margin) and (v(en32) lt v(vdd) - margin)) + ((v(en33) gt margin) and (v(en33) lt v(vdd) - margin)) + ((v(en34) gt margin) and (v(en34) lt v(vdd) - margin)) + ((v(en35) gt margin) and (v(en35) lt v(vdd) - margin))
let busy = v(test_busy) gt half
let flags = bubbles + between + busy

* Check the reset state just before release
meas tran reset_code find seen at=11n
meas tran reset_flags find flags at=11n
* Compare with half a count of slack, because meas interpolates between points
let code_errors = (abs(reset_code) gt 0.5) + (reset_flags gt 0.5)

* Check each update 3 ns after its CLKD rising edge
meas tran code_seen_1 find seen at=28n
meas tran flags_1 find flags at=28n
let code_errors = code_errors + (abs(code_seen_1 - 1023) gt 0.5) + (flags_1 gt 0.5)
meas tran code_seen_2 find seen at=38n
meas tran flags_2 find flags at=38n
let code_errors = code_errors + (abs(code_seen_2 - 0) gt 0.5) + (flags_2 gt 0.5)
meas tran code_seen_3 find seen at=48n
meas tran flags_3 find flags at=48n
let code_errors = code_errors + (abs(code_seen_3 - 512) gt 0.5) + (flags_3 gt 0.5)
meas tran code_seen_4 find seen at=58n
meas tran flags_4 find flags at=58n
let code_errors = code_errors + (abs(code_seen_4 - 511) gt 0.5) + (flags_4 gt 0.5)
meas tran code_seen_5 find seen at=68n
meas tran flags_5 find flags at=68n
let code_errors = code_errors + (abs(code_seen_5 - 31) gt 0.5) + (flags_5 gt 0.5)
meas tran code_seen_6 find seen at=78n
meas tran flags_6 find flags at=78n
let code_errors = code_errors + (abs(code_seen_6 - 32) gt 0.5) + (flags_6 gt 0.5)
meas tran code_seen_7 find seen at=88n
meas tran flags_7 find flags at=88n
let code_errors = code_errors + (abs(code_seen_7 - 992) gt 0.5) + (flags_7 gt 0.5)
meas tran code_seen_8 find seen at=98n
meas tran flags_8 find flags at=98n
let code_errors = code_errors + (abs(code_seen_8 - 341) gt 0.5) + (flags_8 gt 0.5)
meas tran code_seen_9 find seen at=108n
meas tran flags_9 find flags at=108n
let code_errors = code_errors + (abs(code_seen_9 - 682) gt 0.5) + (flags_9 gt 0.5)
meas tran code_seen_10 find seen at=118n
meas tran flags_10 find flags at=118n
let code_errors = code_errors + (abs(code_seen_10 - 1) gt 0.5) + (flags_10 gt 0.5)
meas tran code_seen_11 find seen at=128n
meas tran flags_11 find flags at=128n
let code_errors = code_errors + (abs(code_seen_11 - 33) gt 0.5) + (flags_11 gt 0.5)

* Read the high level and time the first enable edge from its CLKD edge
meas tran enable_high_v find v(en0) at=28n
let threshold = half[0]
meas tran t_clock when v(clkd)=$&threshold rise=3
meas tran t_enable when v(en0)=$&threshold rise=1
let clock_to_enable_ns = (t_enable - t_clock) * 1e9

echo "code_errors = $&code_errors"
echo "clock_to_enable_ns = $&clock_to_enable_ns"
.endc

.end
