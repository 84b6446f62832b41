* Split capacitor DAC
* Written by spice/dac_netlist.py; edit the script, not this file.

.subckt dac busp busn vgp vgn topp topn bufp bufn crp crn msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0 lsb3 lsb2 lsb1 lsb0
+ dac_en trk_top cr_on ph vref vdd vss

* enable, for 32 unit gates and 8 NAND inputs each way
* en rises a delay cell after en_b falls and falls with it. The PMOS halves pull up from
* VREF with little overdrive, and when the NMOS halves led them at the mid-scale load the
* top plates dipped below ground.
xenb en_b dac_en vdd vss sg13g2_inv_8
xend dac_en_d dac_en vdd vss sg13g2_dlygate4sd3_1
xenn en_n dac_en dac_en_d vdd vss sg13g2_nand2_1
xen en en_n vdd vss sg13g2_inv_8

* code drivers
* A unit's plate driver inverts, so the P unit takes the complement and the N unit the bit.
* Each bit passes a delay cell so that at fall 11 the drivers are off before the
* mid-scale reload reaches them. Without it the NMOS halves moved the top plates below ground.
xmsbd0 msbd0 msb0 vdd vss sg13g2_dlygate4sd3_1
xmsbd1 msbd1 msb1 vdd vss sg13g2_dlygate4sd3_1
xmsbd2 msbd2 msb2 vdd vss sg13g2_dlygate4sd3_1
xmsbd3 msbd3 msb3 vdd vss sg13g2_dlygate4sd3_1
xmsbd4 msbd4 msb4 vdd vss sg13g2_dlygate4sd3_1
xmsbd5 msbd5 msb5 vdd vss sg13g2_dlygate4sd3_1
xmsbd6 msbd6 msb6 vdd vss sg13g2_dlygate4sd3_1
xmsbd7 msbd7 msb7 vdd vss sg13g2_dlygate4sd3_1
xmsbd8 msbd8 msb8 vdd vss sg13g2_dlygate4sd3_1
xmsbd9 msbd9 msb9 vdd vss sg13g2_dlygate4sd3_1
xmsbd10 msbd10 msb10 vdd vss sg13g2_dlygate4sd3_1
xmsbd11 msbd11 msb11 vdd vss sg13g2_dlygate4sd3_1
xmsbd12 msbd12 msb12 vdd vss sg13g2_dlygate4sd3_1
xmsbd13 msbd13 msb13 vdd vss sg13g2_dlygate4sd3_1
xmsbd14 msbd14 msb14 vdd vss sg13g2_dlygate4sd3_1
xmsbb0 msbb0 msbd0 vdd vss sg13g2_inv_1
xmsbb1 msbb1 msbd1 vdd vss sg13g2_inv_1
xmsbb2 msbb2 msbd2 vdd vss sg13g2_inv_1
xmsbb3 msbb3 msbd3 vdd vss sg13g2_inv_1
xmsbb4 msbb4 msbd4 vdd vss sg13g2_inv_1
xmsbb5 msbb5 msbd5 vdd vss sg13g2_inv_1
xmsbb6 msbb6 msbd6 vdd vss sg13g2_inv_1
xmsbb7 msbb7 msbd7 vdd vss sg13g2_inv_1
xmsbb8 msbb8 msbd8 vdd vss sg13g2_inv_1
xmsbb9 msbb9 msbd9 vdd vss sg13g2_inv_1
xmsbb10 msbb10 msbd10 vdd vss sg13g2_inv_1
xmsbb11 msbb11 msbd11 vdd vss sg13g2_inv_1
xmsbb12 msbb12 msbd12 vdd vss sg13g2_inv_1
xmsbb13 msbb13 msbd13 vdd vss sg13g2_inv_1
xmsbb14 msbb14 msbd14 vdd vss sg13g2_inv_1
xlsbn0 lsbn0 lsb0 vdd vss sg13g2_inv_1
xlsbn1 lsbn1 lsb1 vdd vss sg13g2_inv_1
xlsbn2 lsbn2 lsb2 vdd vss sg13g2_inv_1
xlsbn3 lsbn3 lsb3 vdd vss sg13g2_inv_1

* track switch gates
xtt trk_top_g trk_top vdd vss sg13g2_buf_4
* The PMOS gates' inverter runs from VREF, so a top plate that dips below ground at the
* mid-scale load leaves well under 1.42 V across a PMOS whose gate is high.
xttb trk_top_gb trk_top vref vss sg13g2_inv_2

* residue capacitor selection
* Cr1 is in the array while ph is low and Cr2 is held; cr_on is low whenever ph moves.
xcrb cr_on_b cr_on vdd vss sg13g2_inv_1
xphb ph_b ph vdd vss sg13g2_inv_1
xc1t cr1_top_g cr_on_b ph vdd vss sg13g2_nor2_1
xc2t cr2_top_g cr_on_b ph_b vdd vss sg13g2_nor2_1
* Break the held connection before making the other, through about 1 ns of delay each way.
xc1h cr1_in_g ph_b cr2_in_d vdd vss sg13g2_nor2_1
xc2h cr2_in_g ph cr1_in_d vdd vss sg13g2_nor2_1
xd1 cr1_in_d cr1_in_g vdd vss sg13g2_dlygate4sd1_1
xd2 cr2_in_d cr2_in_g vdd vss sg13g2_dlygate4sd1_1

* P side units, dummy last
xup0 botp0 busp vgp msbb0 en en_b vref vdd vss dac_unit_sw
xcp0 topp botp0 cap_cmim w=10.0u l=10.0u m=1
xup1 botp1 busp vgp msbb1 en en_b vref vdd vss dac_unit_sw
xcp1 topp botp1 cap_cmim w=10.0u l=10.0u m=1
xup2 botp2 busp vgp msbb2 en en_b vref vdd vss dac_unit_sw
xcp2 topp botp2 cap_cmim w=10.0u l=10.0u m=1
xup3 botp3 busp vgp msbb3 en en_b vref vdd vss dac_unit_sw
xcp3 topp botp3 cap_cmim w=10.0u l=10.0u m=1
xup4 botp4 busp vgp msbb4 en en_b vref vdd vss dac_unit_sw
xcp4 topp botp4 cap_cmim w=10.0u l=10.0u m=1
xup5 botp5 busp vgp msbb5 en en_b vref vdd vss dac_unit_sw
xcp5 topp botp5 cap_cmim w=10.0u l=10.0u m=1
xup6 botp6 busp vgp msbb6 en en_b vref vdd vss dac_unit_sw
xcp6 topp botp6 cap_cmim w=10.0u l=10.0u m=1
xup7 botp7 busp vgp msbb7 en en_b vref vdd vss dac_unit_sw
xcp7 topp botp7 cap_cmim w=10.0u l=10.0u m=1
xup8 botp8 busp vgp msbb8 en en_b vref vdd vss dac_unit_sw
xcp8 topp botp8 cap_cmim w=10.0u l=10.0u m=1
xup9 botp9 busp vgp msbb9 en en_b vref vdd vss dac_unit_sw
xcp9 topp botp9 cap_cmim w=10.0u l=10.0u m=1
xup10 botp10 busp vgp msbb10 en en_b vref vdd vss dac_unit_sw
xcp10 topp botp10 cap_cmim w=10.0u l=10.0u m=1
xup11 botp11 busp vgp msbb11 en en_b vref vdd vss dac_unit_sw
xcp11 topp botp11 cap_cmim w=10.0u l=10.0u m=1
xup12 botp12 busp vgp msbb12 en en_b vref vdd vss dac_unit_sw
xcp12 topp botp12 cap_cmim w=10.0u l=10.0u m=1
xup13 botp13 busp vgp msbb13 en en_b vref vdd vss dac_unit_sw
xcp13 topp botp13 cap_cmim w=10.0u l=10.0u m=1
xup14 botp14 busp vgp msbb14 en en_b vref vdd vss dac_unit_sw
xcp14 topp botp14 cap_cmim w=10.0u l=10.0u m=1
xup15 botp15 busp vgp vdd en en_b vref vdd vss dac_unit_sw
xcp15 topp botp15 cap_cmim w=10.0u l=10.0u m=1
* P side bridge, its bottom plate on the top plate to keep the LSB node clean
xcap lsbp topp cap_cmim w=10.045u l=10.045u m=1
* P side LSBs, k Cu each
xlp3 lbotp3 lsb3 en vref vdd vss dac_lsb_sw
xclp3_0 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xclp3_1 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xclp3_2 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xclp3_3 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xclp3_4 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xclp3_5 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xclp3_6 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xclp3_7 lsbp lbotp3 cap_cmim w=10.0u l=10.0u m=1
xlp2 lbotp2 lsb2 en vref vdd vss dac_lsb_sw
xclp2_0 lsbp lbotp2 cap_cmim w=10.0u l=10.0u m=1
xclp2_1 lsbp lbotp2 cap_cmim w=10.0u l=10.0u m=1
xclp2_2 lsbp lbotp2 cap_cmim w=10.0u l=10.0u m=1
xclp2_3 lsbp lbotp2 cap_cmim w=10.0u l=10.0u m=1
xlp1 lbotp1 lsb1 en vref vdd vss dac_lsb_sw
xclp1_0 lsbp lbotp1 cap_cmim w=10.0u l=10.0u m=1
xclp1_1 lsbp lbotp1 cap_cmim w=10.0u l=10.0u m=1
xlp0 lbotp0 lsb0 en vref vdd vss dac_lsb_sw
xclp0_0 lsbp lbotp0 cap_cmim w=10.0u l=10.0u m=1
* P side LSB node reset to ground in track
* Ground, not Vct: the LSB nodes fall by 0.8 V in every frame, and Vct's divider
* could not return that charge.
xmrp lsbp trk_top_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* P side top plate to the buffer output in track
* The NMOS alone barely conducts at ss_cold once a kick lifts the plate above a
* buffer output near 0.53 V, so a PMOS carries that direction. Its 0.3 um length
* gives more drive at ss_cold and less leakage at ff and 105 C than 0.13 um.
xmtp topp trk_top_g bufp vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xmtqp topp trk_top_gb bufp vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1
* P side residue capacitors
xcr1p cr1p vss cap_cmim w=10.0u l=10.0u m=1
xmc1p cr1p cr1_top_g topp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmh1p cr1p cr1_in_g crp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cw_cr1p cr1p vss 5f
xcr2p cr2p vss cap_cmim w=10.0u l=10.0u m=1
xmc2p cr2p cr2_top_g topp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmh2p cr2p cr2_in_g crp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cw_cr2p cr2p vss 5f
* P side estimated wiring
cw_topp topp vss 40f
cw_lsbp lsbp vss 15f
cw_busp busp vss 50f

* N side units, dummy last
xun0 botn0 busn vgn msbd0 en en_b vref vdd vss dac_unit_sw
xcn0 topn botn0 cap_cmim w=10.0u l=10.0u m=1
xun1 botn1 busn vgn msbd1 en en_b vref vdd vss dac_unit_sw
xcn1 topn botn1 cap_cmim w=10.0u l=10.0u m=1
xun2 botn2 busn vgn msbd2 en en_b vref vdd vss dac_unit_sw
xcn2 topn botn2 cap_cmim w=10.0u l=10.0u m=1
xun3 botn3 busn vgn msbd3 en en_b vref vdd vss dac_unit_sw
xcn3 topn botn3 cap_cmim w=10.0u l=10.0u m=1
xun4 botn4 busn vgn msbd4 en en_b vref vdd vss dac_unit_sw
xcn4 topn botn4 cap_cmim w=10.0u l=10.0u m=1
xun5 botn5 busn vgn msbd5 en en_b vref vdd vss dac_unit_sw
xcn5 topn botn5 cap_cmim w=10.0u l=10.0u m=1
xun6 botn6 busn vgn msbd6 en en_b vref vdd vss dac_unit_sw
xcn6 topn botn6 cap_cmim w=10.0u l=10.0u m=1
xun7 botn7 busn vgn msbd7 en en_b vref vdd vss dac_unit_sw
xcn7 topn botn7 cap_cmim w=10.0u l=10.0u m=1
xun8 botn8 busn vgn msbd8 en en_b vref vdd vss dac_unit_sw
xcn8 topn botn8 cap_cmim w=10.0u l=10.0u m=1
xun9 botn9 busn vgn msbd9 en en_b vref vdd vss dac_unit_sw
xcn9 topn botn9 cap_cmim w=10.0u l=10.0u m=1
xun10 botn10 busn vgn msbd10 en en_b vref vdd vss dac_unit_sw
xcn10 topn botn10 cap_cmim w=10.0u l=10.0u m=1
xun11 botn11 busn vgn msbd11 en en_b vref vdd vss dac_unit_sw
xcn11 topn botn11 cap_cmim w=10.0u l=10.0u m=1
xun12 botn12 busn vgn msbd12 en en_b vref vdd vss dac_unit_sw
xcn12 topn botn12 cap_cmim w=10.0u l=10.0u m=1
xun13 botn13 busn vgn msbd13 en en_b vref vdd vss dac_unit_sw
xcn13 topn botn13 cap_cmim w=10.0u l=10.0u m=1
xun14 botn14 busn vgn msbd14 en en_b vref vdd vss dac_unit_sw
xcn14 topn botn14 cap_cmim w=10.0u l=10.0u m=1
xun15 botn15 busn vgn vdd en en_b vref vdd vss dac_unit_sw
xcn15 topn botn15 cap_cmim w=10.0u l=10.0u m=1
* N side bridge, its bottom plate on the top plate to keep the LSB node clean
xcan lsbn topn cap_cmim w=10.045u l=10.045u m=1
* N side LSBs, k Cu each
xln3 lbotn3 lsbn3 en vref vdd vss dac_lsb_sw
xcln3_0 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xcln3_1 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xcln3_2 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xcln3_3 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xcln3_4 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xcln3_5 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xcln3_6 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xcln3_7 lsbn lbotn3 cap_cmim w=10.0u l=10.0u m=1
xln2 lbotn2 lsbn2 en vref vdd vss dac_lsb_sw
xcln2_0 lsbn lbotn2 cap_cmim w=10.0u l=10.0u m=1
xcln2_1 lsbn lbotn2 cap_cmim w=10.0u l=10.0u m=1
xcln2_2 lsbn lbotn2 cap_cmim w=10.0u l=10.0u m=1
xcln2_3 lsbn lbotn2 cap_cmim w=10.0u l=10.0u m=1
xln1 lbotn1 lsbn1 en vref vdd vss dac_lsb_sw
xcln1_0 lsbn lbotn1 cap_cmim w=10.0u l=10.0u m=1
xcln1_1 lsbn lbotn1 cap_cmim w=10.0u l=10.0u m=1
xln0 lbotn0 lsbn0 en vref vdd vss dac_lsb_sw
xcln0_0 lsbn lbotn0 cap_cmim w=10.0u l=10.0u m=1
* N side LSB node reset to ground in track
* Ground, not Vct: the LSB nodes fall by 0.8 V in every frame, and Vct's divider
* could not return that charge.
xmrn lsbn trk_top_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* N side top plate to the buffer output in track
* The NMOS alone barely conducts at ss_cold once a kick lifts the plate above a
* buffer output near 0.53 V, so a PMOS carries that direction. Its 0.3 um length
* gives more drive at ss_cold and less leakage at ff and 105 C than 0.13 um.
xmtn topn trk_top_g bufn vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xmtqn topn trk_top_gb bufn vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1
* N side residue capacitors
xcr1n cr1n vss cap_cmim w=10.0u l=10.0u m=1
xmc1n cr1n cr1_top_g topn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmh1n cr1n cr1_in_g crn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cw_cr1n cr1n vss 5f
xcr2n cr2n vss cap_cmim w=10.0u l=10.0u m=1
xmc2n cr2n cr2_top_g topn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmh2n cr2n cr2_in_g crn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cw_cr2n cr2n vss 5f
* N side estimated wiring
cw_topn topn vss 40f
cw_lsbn lsbn vss 15f
cw_busn busn vss 50f

.ends dac
