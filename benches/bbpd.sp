* bbpd bench: the detector and retiming bench (template of benches/bbpd.py)
* benches/bbpd.py fills the @...@ fields: the sources' edges, the measures, the stop time.
* The detector (bbpd) with both of its real drivers: clk_fb from the retiming latch
* (retime) clocked as in analog/divchain.sp, REF from the reference's replica path
* (refbuf). Skew = the reference's source edge (REFIN, mid-rail) minus the edge that
* makes clk_fb (the stage-2-like clock CK falling through mid-rail at the latch's pin).

*** OPTIONS ************************************************************************
.option method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7

*** PARAMETERS *********************************************************************
* cwire_ff   clk_fb's wire load (architecture: 30 fF; divchain.sp's CW); refbuf carries
*            its own copy
* clogb_ff   the logic's clk_fb buffer input (the loop deck's CLOGB); refbuf carries a copy
* cupw_ff    UP's wire inside the DCO (dco.sp's CWUP; the detector carries its own 5 fF)
* cupd_ff    UPD into the logic: its capture flop and route
.param cwire_ff=30 clogb_ff=3 cupw_ff=5 cupd_ff=5

*** SUPPLIES ***********************************************************************
* One source a block, so each block's current can be read: VDD the detector (power_mw),
* VRB the replica path (refbuf_power_mw), VRT the retiming latch, VDRV the stand-ins
* (stage-2-like clock driver, stage 3's clock gates, the DCO's UP gates).
VDD  vdd  0 {vdd}
VRB  vrb  0 {vdd}
VRT  vrt  0 {vdd}
VDRV vdrv 0 {vdd}

*** STIMULUS ***********************************************************************
* srcck: ideal 500 MHz square (30 ps edges), inverted below into the stage-2-like CK
* d:     stage-4-like D of the latch (125 MHz, 40 ps edges), 150 ps after CK's rising
*        edge (the ripple of stages 3 and 4), so it moves only while the latch is closed
* refin: the reference pad's output (125 MHz, 30 ps edges, as in the loop deck)
@STIMULUS@

* stage-2-like clock: stage 2's output devices (tspc_div2_rst M8, M9/M10): a 4u PMOS
* and a 2-stack of 1.2u NMOS whose lower device (Y's, high while Q falls) is held on;
* CK falls through the stack as stage 2's Q does when stage 1's Q rises
XCKP  ck  srcck vdrv vdrv sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
XCKN1 ck  srcck ckn  0    sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XCKN2 ckn vdrv  0    0    sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* stage 3's clock gates on CK (tspc_div2_set M2, M4 PMOS; M6, M9 NMOS), as dummies
XS3P2 vdrv ck vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS3P4 vdrv ck vdrv vdrv sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XS3N6 0    ck 0    0    sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XS3N9 0    ck 0    0    sg13_lv_nmos w=1u   l=0.13u ng=1 m=1

*** DUT ****************************************************************************
* clk_fb: the retiming latch as in divchain.sp (Xrt), with its wire and the logic's
* clock buffer; 0 V sources at the detector's pins give each pin's charge
XRT  vrt 0 d ck fb retime
CW   fb 0 {cwire_ff*1f}
CLOGB fb 0 {clogb_ff*1f}
VPFB fb fbp 0
* the reference's replica path, as the loop deck will hold it (XREFBUF ... refbuf)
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
* Start from stated node voltages (uic): the sources start with srcck high (CK low, the
* latch open), D, REFIN low, so clk_fb, REF low; the detector precharged (XP = XN =
* VDD) and its SR latch holding UP = 1 (LQ high): the latch's balance point is never
* the solver's to choose. The first cycle is a preset, more than 1 ns later.
.ic v(srcck)={vdd} v(ck)=0 v(d)=0 v(fb)=0 v(fbp)=0 v(refin)=0 v(ref)=0 v(refp)=0
+ v(xrt.x)={vdd} v(xrt.a)={vdd} v(xrt.b)={vdd}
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
