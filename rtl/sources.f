rtl/synchronizer.sv
rtl/mash1.sv
rtl/phase_align.sv
rtl/carry_save_tree.sv
rtl/carry_select_adder.sv
rtl/dtc_code.sv
rtl/dtc_lms.sv
rtl/freq_counter.sv
rtl/bank_search.sv
rtl/lock_monitor.sv
rtl/sequencer.sv
rtl/regs.sv
rtl/lobbyclock_logic.sv
