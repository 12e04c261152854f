* test_control: mode decoder mapped by hand onto sky130_fd_sc_hd cells
.subckt test_control test en core_en core_en_b det_en det_en_b sel_a sel_a_b sel_b sel_b_b vdd vss

* input stage
* inv_1 keeps the load on the SoC's pins at one small gate each
xtest_inv test vss vss vdd vdd det_en_b sky130_fd_sc_hd__inv_1
xen_inv en vss vss vdd vdd core_en_b sky130_fd_sc_hd__inv_1

* enables
* inv_2 because core_en fans out to the bias switches and the replica's top switch
xcore_drv core_en_b vss vss vdd vdd core_en sky130_fd_sc_hd__inv_2
xdet_drv det_en_b vss vss vdd vdd det_en sky130_fd_sc_hd__inv_2

* path selects
xsel_a_nand test en vss vss vdd vdd sel_a_b sky130_fd_sc_hd__nand2_1
xsel_a_inv sel_a_b vss vss vdd vdd sel_a sky130_fd_sc_hd__inv_2
xsel_b_nor det_en_b en vss vss vdd vdd sel_b sky130_fd_sc_hd__nor2_1
xsel_b_inv sel_b vss vss vdd vdd sel_b_b sky130_fd_sc_hd__inv_2

* wire load
* about 100 um of route from the decoder to each block
cwire_core_en core_en vss 15f
cwire_core_en_b core_en_b vss 15f
cwire_det_en det_en vss 15f
cwire_det_en_b det_en_b vss 15f
cwire_sel_a sel_a vss 15f
cwire_sel_a_b sel_a_b vss 15f
cwire_sel_b sel_b vss 15f
cwire_sel_b_b sel_b_b vss 15f

.ends test_control
