* dco bench: the core pairs' DC points, replicas at the oscillating averages (benches/dco.py)
* One replica of each cross-coupled pair device of dco_core (analog/dco.sp) at the time
* averages of its terminals while the dco oscillates at the 4 GHz code: gate and drain at
* the outputs' common mode, source at LS (NMOS) or VDD (PMOS), bulk as in the core; one
* .op. benches/dco.py (core_points) fills in the run folder:
*   cells.sp          the corner's header (models, .temp, .param vdd, coil_l_scale), no cell
*   core_params.sp    .param vdd_v (the corner's supply), cm_v and ls_v (the steps
*                     transient's averages at fine 16), and the pair devices' sizes as
*                     analog/dco.sp's dco_core gives them: w_mn l_mn ng_mn (XMN1),
*                     w_mp l_mp ng_mp (XMP1)
* and reads back the printed operating point of each replica (Vgs, Vth, Id, gm).

*** OPTIONS ************************************************************************
* (ngspice's defaults)

*** PARAMETERS *********************************************************************
.include core_params.sp

*** SUPPLIES ***********************************************************************
VDD vdd 0 {vdd_v}

*** STIMULUS ***********************************************************************
* the terminals' averages while oscillating
VCM cm 0 {cm_v}
VLS ls 0 {ls_v}

*** DUT ****************************************************************************
* the corner's header (models only: no cell)
.include cells.sp
XMN cm cm ls 0 sg13_lv_nmos w={w_mn} l={l_mn} ng={ng_mn} m=1
XMP cm cm vdd vdd sg13_lv_pmos w={w_mp} l={l_mp} ng={ng_mp} m=1

*** MEASURES ***********************************************************************
* (in CONTROL: the devices' operating-point values; magnitudes taken in benches/dco.py)

*** CONTROL ************************************************************************
.control
op
print @n.xmn.nsg13_lv_nmos[vgs]
print @n.xmn.nsg13_lv_nmos[vth]
print @n.xmn.nsg13_lv_nmos[ids]
print @n.xmn.nsg13_lv_nmos[gm]
print @n.xmp.nsg13_lv_pmos[vgs]
print @n.xmp.nsg13_lv_pmos[vth]
print @n.xmp.nsg13_lv_pmos[ids]
print @n.xmp.nsg13_lv_pmos[gm]
quit
.endc
.end
