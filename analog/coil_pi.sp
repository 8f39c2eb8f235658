* coil_pi -- pi model of an on-chip coil (the kit has no inductor model).
*
* Ports:  A  B   coil terminals (inout, RF)
* Parameters:
*   l_nh     design inductance [nH]
*   q        quality factor at f_q_ghz; series R = 2*pi*f*L/q (constant, so Q
*            rises below and falls above f_q_ghz as a real coil's does, roughly)
*   f_q_ghz  frequency at which q holds [GHz]
*   cpar_ff  shunt capacitance from each end to ground (oxide + substrate) [fF]
* Global parameter, no default:
*   coil_l_scale  the process corner's inductance against its design value (the
*            locked limits file's corner params: 1.0 typ, 1.03 slow, 0.97 fast).
*            signoff's header defines it; benches/spice.py's corner_header writes
*            the same line from the same table for runs by hand. The inductance is
*            l_nh * coil_l_scale and the series R follows it, so Q stays q at
*            f_q_ghz at every corner. A deck that instances a coil without the
*            parameter stops with "Undefined parameter [coil_l_scale]": there is
*            no silent 1.0.
* The shunt capacitors go to the global ground (node 0): the coils sit outside the
* drawn DCO cell, over the substrate.
.subckt coil_pi A B l_nh=2 q=10 f_q_ghz=4 cpar_ff=20
L1  A  M  {l_nh*coil_l_scale*1e-9}
R1  M  B  {2*3.14159265*f_q_ghz*1e9*l_nh*coil_l_scale*1e-9/q}
C1  A  0  {cpar_ff*1e-15}
C2  B  0  {cpar_ff*1e-15}
.ends coil_pi
