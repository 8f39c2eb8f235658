# clkgen.sdc: timing constraints of shrewdclock's logic (top clkgen), for the
# OpenROAD flow (flow/config.mk) and for bench flow's own OpenSTA timing.
# Ports and clocks only: the layout is read flat.

# ---- clocks ----
# clk_fb: the fastest clk_fb the drawn DCO reaches (its top code, fine bank
# full, fast corner, plus 5 %: 4.474 GHz / 32 = 139.8 MHz extracted), as in the
# architecture's Logic section.
set clk_fb_period  6.8
# clk_ref: the 125 MHz reference.
set clk_ref_period 8.0
# pclk: the APB clock, 50 MHz or more (datasheet, interface).
set pclk_period    20.0

create_clock -name clk_fb  -period $clk_fb_period  [get_ports clk_fb]
create_clock -name clk_ref -period $clk_ref_period [get_ports clk_ref]
create_clock -name pclk    -period $pclk_period    [get_ports pclk]

# Edges of the three clocks are unrelated: every crossing goes through the
# synchronisers of rtl/ (sync2 for levels and resets, sync_bus for the
# register table and the status snapshot, refdiv4_sync for ref/4), and the
# quasi-static words read only while their handshake or RPH holds them.
set_clock_groups -name async_domains -asynchronous \
  -group [get_clocks clk_fb] -group [get_clocks clk_ref] -group [get_clocks pclk]

set_clock_uncertainty 0.05 [all_clocks]   ;# the DCO's and the reference's jitter, with margin

# ---- inputs ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports {clk_fb clk_ref pclk}]

# UPD: the detector decides on clk_fb's rising edge and its SR latch holds the
# decision for the whole cycle; the decision takes t_resolve (bench bbpd:
# 245.5 ps at slow in the last CI run, bounded at 0.5 ns by its row). The
# logic captures it on clk_fb's FALLING edge (R9), so the capture flop has
# half a period less the resolution: that is what this delay states.
set upd_resolve 0.5
set_input_delay -clock clk_fb -max $upd_resolve [get_ports upd]
set_input_delay -clock clk_fb -min 0.0          [get_ports upd]

# APB: the bus's own flops launch and capture on pclk; 30 % of the period
# on each side for the bus wiring and the master's logic.
set apb_share [expr {0.3 * $pclk_period}]
set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*] rst_p_n}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set_input_delay  -clock pclk -max $apb_share $apb_in
set_input_delay  -clock pclk -min 0.0        $apb_in
set_output_delay -clock pclk -max $apb_share $apb_out
set_output_delay -clock pclk -min 0.0        $apb_out

# en's reset: asserts at once and is released into each domain through a
# reset synchroniser (sync2 with d = 1), so its own edge carries no timing.
set_input_delay -clock clk_fb 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ---- outputs ----
# The analog codes: the DCO's bank switches and the proportional cell take
# the new code within the cycle; 1.0 ns of it is left for their wiring and
# input stages (the pins are 5 fF wire loads in the analog decks).
set code_out [get_ports {c[*] f[*] acq trk spine_en}]
set_output_delay -clock clk_fb -max 1.0 $code_out
set_output_delay -clock clk_fb -min 0.0 $code_out
# RPH holds the TSPC chain and is released on a reference edge retimed into
# the chain's clock: a clk_ref register (rph_timeout's kill, a pclk register,
# never changes with it).
set_output_delay -clock clk_ref -max 1.0 [get_ports rph]
set_output_delay -clock clk_ref -min 0.0 [get_ports rph]
# Status flags to the fabric, which reads them through its own synchronisers.
set status_out [get_ports {lock clk_valid gear[*] ref_lost}]
set_output_delay -clock clk_fb -max 1.0 $status_out
set_output_delay -clock clk_fb -min 0.0 $status_out

set_load 0.005 [all_outputs]   ;# 5 fF: the analog decks' wire load a pin
