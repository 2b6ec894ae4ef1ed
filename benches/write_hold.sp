write hold: the write path of the widest word and bit of rf4x4, at one corner
* A template: python3 -m cemgen.writepath fills in the words between @ signs.
* Word line @WL_NET@ (@WL_FF@ fF), bitline @BL_NET@ (@BL_FF@ fF), cell @CELL@ pin @DPIN@.

* MODELS
@MODELS@
.temp @TEMP@
.param vdd=@VDD@
.include "@CELLS@"

* CLOCK
* 96.6 ps 20-80% is 161 ps 0-100%; CLK rises at 2 ns + k * 4 ns
.param tper=4n tedge='96.6p/0.6'
vdd vdd 0 'vdd'
vclk clk 0 pulse(0 'vdd' '2n-tedge/2' 'tedge' 'tedge' 'tper/2-tedge' 'tper')

* STIMULUS
* D and GATE move mid low phase: the edge at 2 ns loads 0 into the flop, 6 and 10 ns write
* 1 then 0, 14 ns moves D up with WE off, 18 ns writes 1, 22 ns moves D down with WE off
vwd wd 0 pwl(0 0 5n 0 '5n+tedge' 'vdd' 9n 'vdd' '9n+tedge' 0 13n 0 '13n+tedge' 'vdd'
+ 21n 'vdd' '21n+tedge' 0)
vgate gate 0 pwl(0 0 5n 0 '5n+tedge' 'vdd' 13n 'vdd' '13n+tedge' 0 17n 0 '17n+tedge' 'vdd'
+ 21n 'vdd' '21n+tedge' 0)

* CLK NET
* pi of the SPEF net: half its C at each end, its R between
cclk0 clk 0 '@CLK_C@/2'
rclk clk clkf @CLK_R@
cclk1 clkf 0 '@CLK_C@/2'

* WE PATH
* lgcp: GCLK CLK GATE VDD VSS
xcg gclk clkf gate vdd 0 sg13g2_lgcp_1
cgclk0 gclk 0 '@GCLK_C@/2'
rgclk gclk gclkf @GCLK_R@
cgclk1 gclkf 0 '@GCLK_C@/2'
* wlbuf: A X VDD VSS
xwlbuf gclkf wl vdd 0 cem_wlbuf_4
cwl0 wl 0 '@WL_C@/2'
rwl wl we @WL_R@
cwl1 we 0 '@WL_C@/2'

* DATA PATH
* flop: Q CLK D RESET_B VDD VSS, reset tied off as in the block
xflop wdq clkf wd vdd vdd 0 sg13g2_dfrbpq_1
cwd0 wdq 0 '@WD_C@/2'
rwd wdq wdqf @WD_R@
cwd1 wdqf 0 '@WD_C@/2'
* wdrv: A X VDD VSS
xwdrv wdqf bl vdd 0 cem_wdrv_2
cbl0 bl 0 '@BL_C@/2'
rbl bl d @BL_R@
cbl1 d 0 '@BL_C@/2'

* OTHER CLK LOADS
* the other clock gates hold GATE low, the other flops D low
@CLK_LOADS@

* CELLS
* on the word line (we) and on the bitline (d); other data pins follow d through 1 kOhm
* from ecopy, which loads d with nothing; the other words' WE are off, and one read
* select is on, as the block always reads one of words 0 and 1, so that RBL is driven
ecopy dsrc 0 d 0 1
rcopy dsrc dcopy 1k
@STORE_CELLS@

* TRANSIENT
* without a step limit ngspice stops at clock edges on 'timestep too small'
.tran 5p 25n 0 5p

* MEASURES
* hold: D first crossing 50% after WE closes, minus WE crossing 50% falling, at the cell
.meas tran we_close_r when v(we)='vdd/2' fall=1 td=11n
.meas tran d_move_r when v(d)='vdd/2' cross=1 td=12n
.meas tran we_close_f when v(we)='vdd/2' fall=1 td=19n
.meas tran d_move_f when v(d)='vdd/2' cross=1 td=20n
.meas tran hold_rise_ps param='(d_move_r-we_close_r)*1e12'
.meas tran hold_fall_ps param='(d_move_f-we_close_f)*1e12'
.meas tran margin_ps param='min(hold_rise_ps,hold_fall_ps)'
* stage times, for the hand estimate: r after the 12 ns WE close, f after the 20 ns one
.meas tran clk_fall_r when v(clkf)='vdd/2' fall=1 td=11n
.meas tran gclk_fall_r when v(gclk)='vdd/2' fall=1 td=11n
.meas tran wl_fall_r when v(wl)='vdd/2' fall=1 td=11n
.meas tran clk_rise_r when v(clkf)='vdd/2' rise=1 td=13n
.meas tran q_move_r when v(wdq)='vdd/2' cross=1 td=13n
.meas tran bl_move_r when v(bl)='vdd/2' cross=1 td=13n
.meas tran clk_fall_f when v(clkf)='vdd/2' fall=1 td=19n
.meas tran gclk_fall_f when v(gclk)='vdd/2' fall=1 td=19n
.meas tran wl_fall_f when v(wl)='vdd/2' fall=1 td=19n
.meas tran clk_rise_f when v(clkf)='vdd/2' rise=1 td=21n
.meas tran q_move_f when v(wdq)='vdd/2' cross=1 td=21n
.meas tran bl_move_f when v(bl)='vdd/2' cross=1 td=21n
* stored bit after each write and each hold
.meas tran q_write1 find v(@Q@) at=9.5n
.meas tran q_write0 find v(@Q@) at=13.5n
.meas tran q_held0 find v(@Q@) at=17.5n
.meas tran q_write1b find v(@Q@) at=21.5n
.meas tran q_held1 find v(@Q@) at=24.5n
.meas tran write_ok param='(q_write1>vdd/2)*(q_write0<vdd/2)*(q_write1b>vdd/2)'
.meas tran held_ok param='(q_held0<vdd/2)*(q_held1>vdd/2)'
.end
