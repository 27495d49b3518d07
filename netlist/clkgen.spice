* ----------------------------------------------------------------------------
* clkgen.spice  clock generator top with its boundary kit gates
* ----------------------------------------------------------------------------

* The boundary gates run from vddd, so the bench can measure the analog
* supply vdd on its own. loop_interface holds the TDC and every kit gate
* between the logic and the ring and divider, so that the settling run can
* place it around a behavioural ring and divider.

.subckt clkgen vdd vddd vss ref_in clk_logic div_logic
+ q_logic_15 q_logic_14 q_logic_13 q_logic_12 q_logic_11 q_logic_10 q_logic_9 q_logic_8
+ q_logic_7 q_logic_6 q_logic_5 q_logic_4 q_logic_3 q_logic_2 q_logic_1 q_logic_0
+ coarse_logic_5 coarse_logic_4 coarse_logic_3 coarse_logic_2 coarse_logic_1 coarse_logic_0
+ fine_logic_5 fine_logic_4 fine_logic_3 fine_logic_2 fine_logic_1 fine_logic_0
+ unit_logic_30 unit_logic_29 unit_logic_28 unit_logic_27 unit_logic_26 unit_logic_25 unit_logic_24 unit_logic_23
+ unit_logic_22 unit_logic_21 unit_logic_20 unit_logic_19 unit_logic_18 unit_logic_17 unit_logic_16 unit_logic_15
+ unit_logic_14 unit_logic_13 unit_logic_12 unit_logic_11 unit_logic_10 unit_logic_9 unit_logic_8 unit_logic_7
+ unit_logic_6 unit_logic_5 unit_logic_4 unit_logic_3 unit_logic_2 unit_logic_1 unit_logic_0
+ n_logic_4 n_logic_3 n_logic_2 n_logic_1 n_logic_0
+ div_rst div_hold div_hold_take
+ dca_logic_5 dca_logic_4 dca_logic_3 dca_logic_2 dca_logic_1 dca_logic_0
+ compare_clk_logic compare_logic
+ clk_out

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

Xbias       vdd vss pd nbias  bias

Xdco        vdd vss nbias
+           coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+           fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+           unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23
+           unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16 unit_15
+           unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7
+           unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0
+           dco_out  dco

Xdivider    vdd vss dco_out rst n_4 n_3 n_2 n_1 n_0 div  divider

Xdca        vdd vss nbias dco_out
+           code_5 code_4 code_3 code_2 code_1 code_0  dca_out  dca

Xoutbuf     vdd vss dca_out clk_out  outbuf

Xaverager   vdd vss clk_out avg half  averager

* Zero is tied low and the trim held at code 16; the top has no ports for them.
Xcomparator vdd vss compare_clk tie_low
+           tie_high tie_low tie_low tie_low tie_low  avg half compare  comparator

* ----------------------------------------------------------------------------
* TDC and loop boundary
* ----------------------------------------------------------------------------

Xinterface  vdd vddd vss ref_in clk_logic div_logic
+           q_logic_15 q_logic_14 q_logic_13 q_logic_12 q_logic_11 q_logic_10 q_logic_9 q_logic_8
+           q_logic_7 q_logic_6 q_logic_5 q_logic_4 q_logic_3 q_logic_2 q_logic_1 q_logic_0
+           coarse_logic_5 coarse_logic_4 coarse_logic_3 coarse_logic_2 coarse_logic_1 coarse_logic_0
+           fine_logic_5 fine_logic_4 fine_logic_3 fine_logic_2 fine_logic_1 fine_logic_0
+           unit_logic_30 unit_logic_29 unit_logic_28 unit_logic_27 unit_logic_26 unit_logic_25 unit_logic_24 unit_logic_23
+           unit_logic_22 unit_logic_21 unit_logic_20 unit_logic_19 unit_logic_18 unit_logic_17 unit_logic_16 unit_logic_15
+           unit_logic_14 unit_logic_13 unit_logic_12 unit_logic_11 unit_logic_10 unit_logic_9 unit_logic_8 unit_logic_7
+           unit_logic_6 unit_logic_5 unit_logic_4 unit_logic_3 unit_logic_2 unit_logic_1 unit_logic_0
+           n_logic_4 n_logic_3 n_logic_2 n_logic_1 n_logic_0
+           div_rst div_hold div_hold_take
+           coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+           fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+           unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23
+           unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16 unit_15
+           unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7
+           unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0
+           n_4 n_3 n_2 n_1 n_0
+           rst div  loop_interface

* ----------------------------------------------------------------------------
* Duty path boundary
* ----------------------------------------------------------------------------

Xpd_tie        vss vss vdd vdd  pd_high  pd    sky130_fd_sc_hd__conb_1
Xduty_tie      vss vss vdd vdd  tie_high tie_low  sky130_fd_sc_hd__conb_1

Xdca_buf_5      dca_logic_5     vss vss vddd vddd  code_5    sky130_fd_sc_hd__buf_1
Xdca_buf_4      dca_logic_4     vss vss vddd vddd  code_4    sky130_fd_sc_hd__buf_1
Xdca_buf_3      dca_logic_3     vss vss vddd vddd  code_3    sky130_fd_sc_hd__buf_1
Xdca_buf_2      dca_logic_2     vss vss vddd vddd  code_2    sky130_fd_sc_hd__buf_1
Xdca_buf_1      dca_logic_1     vss vss vddd vddd  code_1    sky130_fd_sc_hd__buf_1
Xdca_buf_0      dca_logic_0     vss vss vddd vddd  code_0    sky130_fd_sc_hd__buf_1

Xcompare_clk_buf  compare_clk_logic  vss vss vddd vddd  compare_clk     sky130_fd_sc_hd__buf_1
Xcompare_buf      compare            vss vss vddd vddd  compare_logic   sky130_fd_sc_hd__buf_1

.ends


.subckt loop_interface vdd vddd vss ref_in clk_logic div_logic
+ q_logic_15 q_logic_14 q_logic_13 q_logic_12 q_logic_11 q_logic_10 q_logic_9 q_logic_8
+ q_logic_7 q_logic_6 q_logic_5 q_logic_4 q_logic_3 q_logic_2 q_logic_1 q_logic_0
+ coarse_logic_5 coarse_logic_4 coarse_logic_3 coarse_logic_2 coarse_logic_1 coarse_logic_0
+ fine_logic_5 fine_logic_4 fine_logic_3 fine_logic_2 fine_logic_1 fine_logic_0
+ unit_logic_30 unit_logic_29 unit_logic_28 unit_logic_27 unit_logic_26 unit_logic_25 unit_logic_24 unit_logic_23
+ unit_logic_22 unit_logic_21 unit_logic_20 unit_logic_19 unit_logic_18 unit_logic_17 unit_logic_16 unit_logic_15
+ unit_logic_14 unit_logic_13 unit_logic_12 unit_logic_11 unit_logic_10 unit_logic_9 unit_logic_8 unit_logic_7
+ unit_logic_6 unit_logic_5 unit_logic_4 unit_logic_3 unit_logic_2 unit_logic_1 unit_logic_0
+ n_logic_4 n_logic_3 n_logic_2 n_logic_1 n_logic_0
+ div_rst div_hold div_hold_take
+ coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+ fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23
+ unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16 unit_15
+ unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7
+ unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0
+ n_4 n_3 n_2 n_1 n_0
+ rst div

* ----------------------------------------------------------------------------
* TDC
* ----------------------------------------------------------------------------

Xtdc        vdd vss ref div
+           q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0  tdc

* ----------------------------------------------------------------------------
* Reference entry
* ----------------------------------------------------------------------------

Xref_buf    ref_in  vss vss vddd vddd  ref        sky130_fd_sc_hd__buf_2
Xclk_inv    ref     vss vss vddd vddd  clk_logic  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Loads on analog outputs into the logic
* ----------------------------------------------------------------------------

Xdiv_buf    div   vss vss vddd vddd  div_logic    sky130_fd_sc_hd__buf_1
Xq_buf_15   q_15   vss vss vddd vddd  q_logic_15   sky130_fd_sc_hd__buf_1
Xq_buf_14   q_14   vss vss vddd vddd  q_logic_14   sky130_fd_sc_hd__buf_1
Xq_buf_13   q_13   vss vss vddd vddd  q_logic_13   sky130_fd_sc_hd__buf_1
Xq_buf_12   q_12   vss vss vddd vddd  q_logic_12   sky130_fd_sc_hd__buf_1
Xq_buf_11   q_11   vss vss vddd vddd  q_logic_11   sky130_fd_sc_hd__buf_1
Xq_buf_10   q_10   vss vss vddd vddd  q_logic_10   sky130_fd_sc_hd__buf_1
Xq_buf_9    q_9    vss vss vddd vddd  q_logic_9    sky130_fd_sc_hd__buf_1
Xq_buf_8    q_8    vss vss vddd vddd  q_logic_8    sky130_fd_sc_hd__buf_1
Xq_buf_7    q_7    vss vss vddd vddd  q_logic_7    sky130_fd_sc_hd__buf_1
Xq_buf_6    q_6    vss vss vddd vddd  q_logic_6    sky130_fd_sc_hd__buf_1
Xq_buf_5    q_5    vss vss vddd vddd  q_logic_5    sky130_fd_sc_hd__buf_1
Xq_buf_4    q_4    vss vss vddd vddd  q_logic_4    sky130_fd_sc_hd__buf_1
Xq_buf_3    q_3    vss vss vddd vddd  q_logic_3    sky130_fd_sc_hd__buf_1
Xq_buf_2    q_2    vss vss vddd vddd  q_logic_2    sky130_fd_sc_hd__buf_1
Xq_buf_1    q_1    vss vss vddd vddd  q_logic_1    sky130_fd_sc_hd__buf_1
Xq_buf_0    q_0    vss vss vddd vddd  q_logic_0    sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Controls into analog blocks
* ----------------------------------------------------------------------------

Xcoarse_buf_5   coarse_logic_5  vss vss vddd vddd  coarse_5  sky130_fd_sc_hd__buf_1
Xcoarse_buf_4   coarse_logic_4  vss vss vddd vddd  coarse_4  sky130_fd_sc_hd__buf_1
Xcoarse_buf_3   coarse_logic_3  vss vss vddd vddd  coarse_3  sky130_fd_sc_hd__buf_1
Xcoarse_buf_2   coarse_logic_2  vss vss vddd vddd  coarse_2  sky130_fd_sc_hd__buf_1
Xcoarse_buf_1   coarse_logic_1  vss vss vddd vddd  coarse_1  sky130_fd_sc_hd__buf_1
Xcoarse_buf_0   coarse_logic_0  vss vss vddd vddd  coarse_0  sky130_fd_sc_hd__buf_1

Xfine_buf_5     fine_logic_5    vss vss vddd vddd  fine_5    sky130_fd_sc_hd__buf_1
Xfine_buf_4     fine_logic_4    vss vss vddd vddd  fine_4    sky130_fd_sc_hd__buf_1
Xfine_buf_3     fine_logic_3    vss vss vddd vddd  fine_3    sky130_fd_sc_hd__buf_1
Xfine_buf_2     fine_logic_2    vss vss vddd vddd  fine_2    sky130_fd_sc_hd__buf_1
Xfine_buf_1     fine_logic_1    vss vss vddd vddd  fine_1    sky130_fd_sc_hd__buf_1
Xfine_buf_0     fine_logic_0    vss vss vddd vddd  fine_0    sky130_fd_sc_hd__buf_1

Xunit_buf_30    unit_logic_30   vss vss vddd vddd  unit_30   sky130_fd_sc_hd__buf_1
Xunit_buf_29    unit_logic_29   vss vss vddd vddd  unit_29   sky130_fd_sc_hd__buf_1
Xunit_buf_28    unit_logic_28   vss vss vddd vddd  unit_28   sky130_fd_sc_hd__buf_1
Xunit_buf_27    unit_logic_27   vss vss vddd vddd  unit_27   sky130_fd_sc_hd__buf_1
Xunit_buf_26    unit_logic_26   vss vss vddd vddd  unit_26   sky130_fd_sc_hd__buf_1
Xunit_buf_25    unit_logic_25   vss vss vddd vddd  unit_25   sky130_fd_sc_hd__buf_1
Xunit_buf_24    unit_logic_24   vss vss vddd vddd  unit_24   sky130_fd_sc_hd__buf_1
Xunit_buf_23    unit_logic_23   vss vss vddd vddd  unit_23   sky130_fd_sc_hd__buf_1
Xunit_buf_22    unit_logic_22   vss vss vddd vddd  unit_22   sky130_fd_sc_hd__buf_1
Xunit_buf_21    unit_logic_21   vss vss vddd vddd  unit_21   sky130_fd_sc_hd__buf_1
Xunit_buf_20    unit_logic_20   vss vss vddd vddd  unit_20   sky130_fd_sc_hd__buf_1
Xunit_buf_19    unit_logic_19   vss vss vddd vddd  unit_19   sky130_fd_sc_hd__buf_1
Xunit_buf_18    unit_logic_18   vss vss vddd vddd  unit_18   sky130_fd_sc_hd__buf_1
Xunit_buf_17    unit_logic_17   vss vss vddd vddd  unit_17   sky130_fd_sc_hd__buf_1
Xunit_buf_16    unit_logic_16   vss vss vddd vddd  unit_16   sky130_fd_sc_hd__buf_1
Xunit_buf_15    unit_logic_15   vss vss vddd vddd  unit_15   sky130_fd_sc_hd__buf_1
Xunit_buf_14    unit_logic_14   vss vss vddd vddd  unit_14   sky130_fd_sc_hd__buf_1
Xunit_buf_13    unit_logic_13   vss vss vddd vddd  unit_13   sky130_fd_sc_hd__buf_1
Xunit_buf_12    unit_logic_12   vss vss vddd vddd  unit_12   sky130_fd_sc_hd__buf_1
Xunit_buf_11    unit_logic_11   vss vss vddd vddd  unit_11   sky130_fd_sc_hd__buf_1
Xunit_buf_10    unit_logic_10   vss vss vddd vddd  unit_10   sky130_fd_sc_hd__buf_1
Xunit_buf_9     unit_logic_9    vss vss vddd vddd  unit_9    sky130_fd_sc_hd__buf_1
Xunit_buf_8     unit_logic_8    vss vss vddd vddd  unit_8    sky130_fd_sc_hd__buf_1
Xunit_buf_7     unit_logic_7    vss vss vddd vddd  unit_7    sky130_fd_sc_hd__buf_1
Xunit_buf_6     unit_logic_6    vss vss vddd vddd  unit_6    sky130_fd_sc_hd__buf_1
Xunit_buf_5     unit_logic_5    vss vss vddd vddd  unit_5    sky130_fd_sc_hd__buf_1
Xunit_buf_4     unit_logic_4    vss vss vddd vddd  unit_4    sky130_fd_sc_hd__buf_1
Xunit_buf_3     unit_logic_3    vss vss vddd vddd  unit_3    sky130_fd_sc_hd__buf_1
Xunit_buf_2     unit_logic_2    vss vss vddd vddd  unit_2    sky130_fd_sc_hd__buf_1
Xunit_buf_1     unit_logic_1    vss vss vddd vddd  unit_1    sky130_fd_sc_hd__buf_1
Xunit_buf_0     unit_logic_0    vss vss vddd vddd  unit_0    sky130_fd_sc_hd__buf_1

Xn_buf_4        n_logic_4       vss vss vddd vddd  n_4       sky130_fd_sc_hd__buf_1
Xn_buf_3        n_logic_3       vss vss vddd vddd  n_3       sky130_fd_sc_hd__buf_1
Xn_buf_2        n_logic_2       vss vss vddd vddd  n_2       sky130_fd_sc_hd__buf_1
Xn_buf_1        n_logic_1       vss vss vddd vddd  n_1       sky130_fd_sc_hd__buf_1
Xn_buf_0        n_logic_0       vss vss vddd vddd  n_0       sky130_fd_sc_hd__buf_1

* Divider reset. div_hold_take is tied low in the product, so that the
* logic's div_rst alone holds and releases the divider. Only the loop
* bench's warm starts, which the specification begins at a chosen phase
* error, raise it to hold and release the divider through div_hold at that
* phase, and lower it once the logic has released div_rst.
Xrst_mux    div_rst div_hold div_hold_take  vss vss vddd vddd  rst  sky130_fd_sc_hd__mux2_1

.ends
