set_false_path\
    -hold\
    -to [get_pins {ctrl.fb_sync.meta[0]$_DFF_PN0_/D}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.1000 [get_cells {regs.en$_DFFE_PN0P_}]
