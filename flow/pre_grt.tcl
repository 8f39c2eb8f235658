# Before global routing (PRE_GLOBAL_ROUTE_TCL, config.mk): the stage's own
# setup repair on the worst endpoint alone and without the last gasp. Its
# full repair (every violating endpoint, then the last gasp) chased the unmet
# row logic_setup_slack for some 1,200 iterations with the ride's RTL, and an
# incremental route inside it stopped on congestion (GRT-0232; the design note
# flow-grt-incremental-ride). Hold is repaired here as before, with
# HOLD_SLACK_MARGIN; post_cts.tcl's repair keeps the full setting.
set ::env(TNS_END_PERCENT) 0
set ::env(SKIP_LAST_GASP) 1
