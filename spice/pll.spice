* pll: every analog block of AITQ with the estimated wire loads of what is not drawn
.subckt pll refin refb e qlag ahi_i ahi_q ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ lc4 lc3 lc2 lc1 lc0 lf8 lf7 lf6 lf5 lf4 lf3 lf2 lf1 lf0 lt3 lt2 lt1 lt0 lbias ldivrst
+ clk_i clk_q clk_ib clk_qb vdd_osc vdd_div vdd_clk vdd_lane vdd_drv vss

* supply domains, all on one vss
* vdd_osc   oscillator, bias, tail DAC, peak detectors and comparators
* vdd_div   dividers and detectors
* vdd_clk   clock buffers
* vdd_lane  lane samplers
* vdd_drv   code-line drivers and the REF buffer

* reference into the IP
xrefbuf refb refin vdd_drv vss sg13g2_buf_2

* logic outputs into the analog blocks
xdc4 c4 lc4 vdd_drv vss sg13g2_buf_1
xdc3 c3 lc3 vdd_drv vss sg13g2_buf_1
xdc2 c2 lc2 vdd_drv vss sg13g2_buf_1
xdc1 c1 lc1 vdd_drv vss sg13g2_buf_1
xdc0 c0 lc0 vdd_drv vss sg13g2_buf_1
xdf8 f8 lf8 vdd_drv vss sg13g2_buf_1
xdf7 f7 lf7 vdd_drv vss sg13g2_buf_1
xdf6 f6 lf6 vdd_drv vss sg13g2_buf_1
xdf5 f5 lf5 vdd_drv vss sg13g2_buf_1
xdf4 f4 lf4 vdd_drv vss sg13g2_buf_1
xdf3 f3 lf3 vdd_drv vss sg13g2_buf_1
xdf2 f2 lf2 vdd_drv vss sg13g2_buf_1
xdf1 f1 lf1 vdd_drv vss sg13g2_buf_1
xdf0 f0 lf0 vdd_drv vss sg13g2_buf_1
xdt3 t3 lt3 vdd_drv vss sg13g2_buf_1
xdt2 t2 lt2 vdd_drv vss sg13g2_buf_1
xdt1 t1 lt1 vdd_drv vss sg13g2_buf_1
xdt0 t0 lt0 vdd_drv vss sg13g2_buf_1
xden en lbias vdd_drv vss sg13g2_buf_1
xddr divrst ldivrst vdd_drv vss sg13g2_buf_1

* bias and tails
xbias vdd_osc vss en ib_dac ib_div ib_dq ib_b0 ib_b1 ib_b2 ib_b3 ib_c0 ib_c1 vref cgm_bias
xdac vdd_osc vss en ib_dac t3 t2 t1 t0 vbp tail_dac

* oscillator
xdco i_p i_n q_p q_n c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd_osc vss qdco

* amplitude detection
xpk_i i_p i_n vpk_i vdd_osc vss peak_det
xpk_q q_p q_n vpk_q vdd_osc vss peak_det
xcmp_i vpk_i vref ahi_i ib_c0 vdd_osc vss amp_cmp
xcmp_q vpk_q vref ahi_q ib_c1 vdd_osc vss amp_cmp

* divider, with a biased copy on the Q tank whose output is left open, so both tanks carry the same load
xdiv2 i_p i_n ck2 ib_div vdd_div vss div2_cml
xdiv2_dummy q_p q_n ck2_dummy ib_dq vdd_div vss div2_cml
xdiv16 ck2 divrst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd_div vss div16_tspc

* detectors: REF against DIV, and Q against I for the sequence check
xbbpd refb ph0 e vdd_div vss bbpd
xqlag i_p i_n q_p q_n qlag en vdd_div vss seqdet

* A second detector with I and Q swapped gives the Q tank the same clock and data loads as the
* first gives the I tank. Its output is left open.
xqdum q_p q_n i_p i_n qdum en vdd_div vss seqdet

* clock buffers, Ib and Qb with swapped inputs
xbuf_i i_p i_n clk_i ib_b0 vdd_clk vss clkbuf
xbuf_q q_p q_n clk_q ib_b1 vdd_clk vss clkbuf
xbuf_ib i_n i_p clk_ib ib_b2 vdd_clk vss clkbuf
xbuf_qb q_n q_p clk_qb ib_b3 vdd_clk vss clkbuf

* lane samplers, four on each phase
xs_i0 clk_i vdd_lane vss sampler
xs_i1 clk_i vdd_lane vss sampler
xs_i2 clk_i vdd_lane vss sampler
xs_i3 clk_i vdd_lane vss sampler
xs_q0 clk_q vdd_lane vss sampler
xs_q1 clk_q vdd_lane vss sampler
xs_q2 clk_q vdd_lane vss sampler
xs_q3 clk_q vdd_lane vss sampler
xs_ib0 clk_ib vdd_lane vss sampler
xs_ib1 clk_ib vdd_lane vss sampler
xs_ib2 clk_ib vdd_lane vss sampler
xs_ib3 clk_ib vdd_lane vss sampler
xs_qb0 clk_qb vdd_lane vss sampler
xs_qb1 clk_qb vdd_lane vss sampler
xs_qb2 clk_qb vdd_lane vss sampler
xs_qb3 clk_qb vdd_lane vss sampler

* estimated wire loads
* Lane clock routes are about 600 um a phase at 0.13 fF/um. The rest are local routes.
xw_clk_i clk_i vss cparasitic c=80f
xw_clk_q clk_q vss cparasitic c=80f
xw_clk_ib clk_ib vss cparasitic c=80f
xw_clk_qb clk_qb vss cparasitic c=80f
xw_refb refb vss cparasitic c=15f
xw_ck2 ck2 vss cparasitic c=10f
xw_ph0 ph0 vss cparasitic c=15f
xw_e e vss cparasitic c=5f
xw_qlag qlag vss cparasitic c=5f
xw_vref vref vss cparasitic c=20f
.ends
