* bbpd bench: the detector and retiming bench (template of benches/bbpd.py)
* benches/bbpd.py fills the @...@ fields: the sources' edges, the measures, the stop time.
* The detector (bbpd) with both of its real drivers: clk_fb from the real divider chain
* (analog/divchain.sp: the re-phase synchroniser, TSPC stages 1 to 4 and the retiming
* latch, released), driven by a ck2g edge of the c2c half-drive copy's strength; REF
* from the reference's replica path (refbuf). Skew = the reference's source edge
* (REFIN, mid-rail) minus stage 2's falling edge at the retiming latch's clock pin
* (xchain.q2, mid-rail) that makes clk_fb's rising edge: the loop bench's
* src_skew_locked_ps is taken between the same two nodes (benches/loop.py analyse).

*** OPTIONS ************************************************************************
.option method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7

*** PARAMETERS *********************************************************************
* (clk_fb's 30 fF wire is divchain.sp's CW, inside XCHAIN; refbuf carries its own copy)
* clogb_ff   the logic's clk_fb buffer input (the loop deck's CLOGB); refbuf carries a copy
* cupw_ff    UP's wire inside the DCO (dco.sp's CWUP; the detector carries its own 5 fF)
* cupd_ff    UPD into the logic: its capture flop and route
.param clogb_ff=3 cupw_ff=5 cupd_ff=5

*** SUPPLIES ***********************************************************************
* One source a block, so each block's current can be read: VDD the detector (power_mw),
* VRB the replica path (refbuf_power_mw), VCH the divider chain with its retiming latch,
* VDRV the stand-ins (ck2g's two inverters, the DCO's UP gates).
VDD  vdd  0 {vdd}
VRB  vrb  0 {vdd}
VCH  vch  0 {vdd}
VDRV vdrv 0 {vdd}

*** STIMULUS ***********************************************************************
* srcck: ideal 2.0 GHz square (30 ps edges), ck2g's source (ck2g runs at 16 x 125 MHz
*        at lock); two inverters below make ck2g of it, in phase
* refin: the reference pad's output (125 MHz, 30 ps edges, as in the loop deck)
@STIMULUS@

* ck2g: the last two inverters of the c2c ck2g copy (analog/c2c.sp M9/M10, N 1u / P 2u,
* then M13/M14 at drive = 0.5, N 2.1u / P 4u; c2c's coupling capacitor between them is
* left out: the stand-in's first inverter swings rail to rail as M9/M10 do), so ck2g has
* that copy's strength and edge into the chain's real load (stage 1's clock gates and
* the synchroniser's)
XCKIN1 cky  srcck 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCKIP1 cky  srcck vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCKIN2 ck2g cky   0    0    sg13_lv_nmos w=2.1u l=0.13u ng=1 m=1
XCKIP2 ck2g cky   vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=1 m=1

*** DUT ****************************************************************************
* clk_fb: the whole divider chain as the loop deck holds it (XCHAIN ... divchain), RPH
* at 0 (released: the synchroniser's QB = 1, HG = 0): stage 2's Q (q2) clocks the
* retiming latch and stage 3, stage 4's Q is the latch's D; clk_fb carries divchain's
* 30 fF wire and the logic's clock buffer; 0 V sources at the detector's pins give each
* pin's charge
.include analog/divchain.sp
XCHAIN vch 0 ck2g 0 fb divchain
CLOGB fb 0 {clogb_ff*1f}
VPFB fb fbp 0
* the reference's replica path, as the loop deck holds it (XREFBUF ... refbuf)
XREFBUF vrb 0 refin ref refbuf
VPREF ref refp 0
XDUT vdd 0 refp fbp up upd bbpd
* UP: the DCO's proportional cell, two NAND2 inputs of N 1.5u / P 1.5u (dco.sp dco_prop)
* and its wire there; the detector holds its own 5 fF of UP's route
XUPN1 0    up 0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XUPP1 vdrv up vdrv vdrv sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XUPN2 0    up 0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XUPP2 vdrv up vdrv vdrv sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
CUPW up 0 {cupw_ff*1f}
CUPD upd 0 {cupd_ff*1f}

*** INITIAL STATE ******************************************************************
* Start from stated node voltages (uic): the chain as it stands after ck2g's rising
* edge 8 of its 16 (divchain.sp counts them from a release: stage 2 falls on 3, 7, 11,
* 15, clk_fb falls on 7 and rises on 15), ck2g low: q1..q4 = 0, 0, 1, 0, clk_fb low;
* each stage's X and Y as that state drives them (X = not Q where the p-latch is open,
* Y precharged). ck2g's rising edges 9 to 14 then run the chain through three more
* stage-2 cycles before edge 15, the first cycle's edge. REFIN low, so REF low; the
* detector precharged (XP = XN = VDD) and its SR latch holding UP = 1 (LQ high): no
* latch's balance point is the solver's to choose. The first cycle is a preset.
.ic v(srcck)=0 v(cky)={vdd} v(ck2g)=0 v(fb)=0 v(fbp)=0 v(refin)=0 v(ref)=0 v(refp)=0
+ v(xchain.q1)=0 v(xchain.q2)=0 v(xchain.q3)={vdd} v(xchain.q4)=0
+ v(xchain.x1.x)={vdd} v(xchain.x1.y)={vdd} v(xchain.x1.a)={vdd}
+ v(xchain.x2.x)={vdd} v(xchain.x2.y)={vdd} v(xchain.x2.a)={vdd}
+ v(xchain.x3.x)=0 v(xchain.x3.y)={vdd}
+ v(xchain.x4.x)=0 v(xchain.x4.y)={vdd} v(xchain.x4.a)={vdd}
+ v(xchain.xrt.x)={vdd} v(xchain.xrt.a)={vdd}
+ v(xchain.xsync.a)={vdd} v(xchain.hg)=0 v(xchain.rphsb)={vdd} v(xchain.xsync.g)={vdd}
+ v(xrefbuf.ckr)={vdd} v(xrefbuf.xr)={vdd} v(xrefbuf.b)={vdd}
+ v(xdut.xp)={vdd} v(xdut.xn)={vdd} v(xdut.sp)=0 v(xdut.sn)=0
+ v(xdut.lq)={vdd} v(xdut.lqb)=0 v(up)={vdd} v(upd)={vdd}

*** MEASURES ***********************************************************************
* (in CONTROL: decisions at the end of each cycle, crossings, charges, supply currents)

*** CONTROL ************************************************************************
.control
set num_threads=1
tran 1p @TSTOP@ 0 @TMAX@ uic
@MEASURES@
.endc
.end
