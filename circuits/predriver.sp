.subckt predriver up dn up_post dn_post seg_en0 seg_en1 seg_en2 seg_en3 tap_en0 tap_en1
+ pu_a0 pu_a1 pu_a2 pu_a3 pd_a0 pd_a1 pd_a2 pd_a3 pu_b0 pu_b1 pu_b2 pu_b3 pd_b0 pd_b1 pd_b2 pd_b3
+ pu_tap_a0 pu_tap_a1 pd_tap_a0 pd_tap_a1 pu_tap_b0 pu_tap_b1 pd_tap_b0 pd_tap_b1 vdd vss

* SEGMENT DISABLE
Nseg_off0_p seg_off0 seg_en0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg_off0_n seg_off0 seg_en0 vss vss nmos_rvt l=20n nfin=1
Nseg_off1_p seg_off1 seg_en1 vdd vdd pmos_rvt l=20n nfin=1
Nseg_off1_n seg_off1 seg_en1 vss vss nmos_rvt l=20n nfin=1
Nseg_off2_p seg_off2 seg_en2 vdd vdd pmos_rvt l=20n nfin=1
Nseg_off2_n seg_off2 seg_en2 vss vss nmos_rvt l=20n nfin=1
Nseg_off3_p seg_off3 seg_en3 vdd vdd pmos_rvt l=20n nfin=1
Nseg_off3_n seg_off3 seg_en3 vss vss nmos_rvt l=20n nfin=1
Ntap_off0_p tap_off0 tap_en0 vdd vdd pmos_rvt l=20n nfin=1
Ntap_off0_n tap_off0 tap_en0 vss vss nmos_rvt l=20n nfin=1
Ntap_off1_p tap_off1 tap_en1 vdd vdd pmos_rvt l=20n nfin=1
Ntap_off1_n tap_off1 tap_en1 vss vss nmos_rvt l=20n nfin=1

* SEGMENT 3, HALF A
* Half A inverts up and half B follows dn, so half B needs one stage more. Its stages are
* sized for the same delay as half A (within 3 ps at every corner).
Napu3_gate_pa apu3_first up vdd vdd pmos_rvt l=20n nfin=3 $ data input next to the output, enable at the rail
Napu3_gate_pb apu3_first seg_en3 vdd vdd pmos_rvt l=20n nfin=3
Napu3_gate_na apu3_first up apu3_gate_stack vss nmos_rvt l=20n nfin=4
Napu3_gate_nb apu3_gate_stack seg_en3 vss vss nmos_rvt l=20n nfin=4
Napu3_drive_p apu3_second apu3_first vdd vdd pmos_rvt l=20n nfin=22 $ fanout about 4.5 into the final stage
Napu3_drive_n apu3_second apu3_first vss vss nmos_rvt l=20n nfin=16
Napu3_out_p pu_a3 apu3_second vdd vdd pmos_rvt l=20n nfin=100 $ 20 ps edge into 46 fF of eight slices at ss
Napu3_out_n pu_a3 apu3_second vss vss nmos_rvt l=20n nfin=72
Napd3_gate_pa apd3_first up apd3_gate_stack vdd pmos_rvt l=20n nfin=5 $ series pair wide enough to match the NAND rise
Napd3_gate_pb apd3_gate_stack seg_off3 vdd vdd pmos_rvt l=20n nfin=5
Napd3_gate_na apd3_first up vss vss nmos_rvt l=20n nfin=2
Napd3_gate_nb apd3_first seg_off3 vss vss nmos_rvt l=20n nfin=2
Napd3_drive_p apd3_second apd3_first vdd vdd pmos_rvt l=20n nfin=14
Napd3_drive_n apd3_second apd3_first vss vss nmos_rvt l=20n nfin=10
Napd3_out_p pd_a3 apd3_second vdd vdd pmos_rvt l=20n nfin=60 $ edge into 31 fF of eight NMOS gates
Napd3_out_n pd_a3 apd3_second vss vss nmos_rvt l=20n nfin=44

* SEGMENT 3, HALF B
Nbpu3_gate_pa bpu3_first dn bpu3_gate_stack vdd pmos_rvt l=20n nfin=5 $ four stages here against three in half A, same total delay
Nbpu3_gate_pb bpu3_gate_stack seg_off3 vdd vdd pmos_rvt l=20n nfin=5
Nbpu3_gate_na bpu3_first dn vss vss nmos_rvt l=20n nfin=2
Nbpu3_gate_nb bpu3_first seg_off3 vss vss nmos_rvt l=20n nfin=2
Nbpu3_buffer_p bpu3_second bpu3_first vdd vdd pmos_rvt l=20n nfin=12 $ fanout about 2.8 per stage
Nbpu3_buffer_n bpu3_second bpu3_first vss vss nmos_rvt l=20n nfin=9
Nbpu3_drive_p bpu3_third bpu3_second vdd vdd pmos_rvt l=20n nfin=35
Nbpu3_drive_n bpu3_third bpu3_second vss vss nmos_rvt l=20n nfin=26
Nbpu3_out_p pu_b3 bpu3_third vdd vdd pmos_rvt l=20n nfin=90 $ a tenth narrower, so half B pulls down with half A
Nbpu3_out_n pu_b3 bpu3_third vss vss nmos_rvt l=20n nfin=72
Nbpd3_gate_pa bpd3_first dn vdd vdd pmos_rvt l=20n nfin=2
Nbpd3_gate_pb bpd3_first seg_en3 vdd vdd pmos_rvt l=20n nfin=2
Nbpd3_gate_na bpd3_first dn bpd3_gate_stack vss nmos_rvt l=20n nfin=4
Nbpd3_gate_nb bpd3_gate_stack seg_en3 vss vss nmos_rvt l=20n nfin=4
Nbpd3_buffer_p bpd3_second bpd3_first vdd vdd pmos_rvt l=20n nfin=8
Nbpd3_buffer_n bpd3_second bpd3_first vss vss nmos_rvt l=20n nfin=6
Nbpd3_drive_p bpd3_third bpd3_second vdd vdd pmos_rvt l=20n nfin=21
Nbpd3_drive_n bpd3_third bpd3_second vss vss nmos_rvt l=20n nfin=15
Nbpd3_out_p pd_b3 bpd3_third vdd vdd pmos_rvt l=20n nfin=54 $ a tenth narrower, as pu_b3
Nbpd3_out_n pd_b3 bpd3_third vss vss nmos_rvt l=20n nfin=44

* SEGMENT 2, HALF A
Napu2_gate_pa apu2_first up vdd vdd pmos_rvt l=20n nfin=2 $ half of segment 3, early stages trimmed for equal delay
Napu2_gate_pb apu2_first seg_en2 vdd vdd pmos_rvt l=20n nfin=2
Napu2_gate_na apu2_first up apu2_gate_stack vss nmos_rvt l=20n nfin=2
Napu2_gate_nb apu2_gate_stack seg_en2 vss vss nmos_rvt l=20n nfin=2
Napu2_drive_p apu2_second apu2_first vdd vdd pmos_rvt l=20n nfin=11
Napu2_drive_n apu2_second apu2_first vss vss nmos_rvt l=20n nfin=6
Napu2_out_p pu_a2 apu2_second vdd vdd pmos_rvt l=20n nfin=50
Napu2_out_n pu_a2 apu2_second vss vss nmos_rvt l=20n nfin=36
Napd2_gate_pa apd2_first up apd2_gate_stack vdd pmos_rvt l=20n nfin=4 $ gate widened with the trim below, one-fin steps were too coarse
Napd2_gate_pb apd2_gate_stack seg_off2 vdd vdd pmos_rvt l=20n nfin=4
Napd2_gate_na apd2_first up vss vss nmos_rvt l=20n nfin=2
Napd2_gate_nb apd2_first seg_off2 vss vss nmos_rvt l=20n nfin=2
Napd2_drive_p apd2_second apd2_first vdd vdd pmos_rvt l=20n nfin=8
Napd2_drive_n apd2_second apd2_first vss vss nmos_rvt l=20n nfin=5
Napd2_out_p pd_a2 apd2_second vdd vdd pmos_rvt l=20n nfin=30
Napd2_out_n pd_a2 apd2_second vss vss nmos_rvt l=20n nfin=22
Napd2_trim_first_p apd2_trim_first apd2_first vdd vdd pmos_rvt l=20n nfin=3 $ gate load, trims this chain's delay
Napd2_trim_first_n apd2_trim_first apd2_first vss vss nmos_rvt l=20n nfin=3

* SEGMENT 2, HALF B
Nbpu2_gate_pa bpu2_first dn bpu2_gate_stack vdd pmos_rvt l=20n nfin=4 $ gate widened with the trim below
Nbpu2_gate_pb bpu2_gate_stack seg_off2 vdd vdd pmos_rvt l=20n nfin=4
Nbpu2_gate_na bpu2_first dn vss vss nmos_rvt l=20n nfin=2
Nbpu2_gate_nb bpu2_first seg_off2 vss vss nmos_rvt l=20n nfin=2
Nbpu2_buffer_p bpu2_second bpu2_first vdd vdd pmos_rvt l=20n nfin=8
Nbpu2_buffer_n bpu2_second bpu2_first vss vss nmos_rvt l=20n nfin=4
Nbpu2_drive_p bpu2_third bpu2_second vdd vdd pmos_rvt l=20n nfin=18
Nbpu2_drive_n bpu2_third bpu2_second vss vss nmos_rvt l=20n nfin=14
Nbpu2_out_p pu_b2 bpu2_third vdd vdd pmos_rvt l=20n nfin=45 $ a tenth narrower, as pu_b3
Nbpu2_out_n pu_b2 bpu2_third vss vss nmos_rvt l=20n nfin=36
Nbpu2_trim_first_p bpu2_trim_first bpu2_first vdd vdd pmos_rvt l=20n nfin=2 $ gate load, trims this chain's delay
Nbpu2_trim_first_n bpu2_trim_first bpu2_first vss vss nmos_rvt l=20n nfin=2
Nbpd2_gate_pa bpd2_first dn vdd vdd pmos_rvt l=20n nfin=2 $ gate widened with the trim below
Nbpd2_gate_pb bpd2_first seg_en2 vdd vdd pmos_rvt l=20n nfin=2
Nbpd2_gate_na bpd2_first dn bpd2_gate_stack vss nmos_rvt l=20n nfin=3
Nbpd2_gate_nb bpd2_gate_stack seg_en2 vss vss nmos_rvt l=20n nfin=3
Nbpd2_buffer_p bpd2_second bpd2_first vdd vdd pmos_rvt l=20n nfin=4
Nbpd2_buffer_n bpd2_second bpd2_first vss vss nmos_rvt l=20n nfin=5
Nbpd2_drive_p bpd2_third bpd2_second vdd vdd pmos_rvt l=20n nfin=12
Nbpd2_drive_n bpd2_third bpd2_second vss vss nmos_rvt l=20n nfin=9
Nbpd2_out_p pd_b2 bpd2_third vdd vdd pmos_rvt l=20n nfin=27 $ a tenth narrower, as pu_b3
Nbpd2_out_n pd_b2 bpd2_third vss vss nmos_rvt l=20n nfin=22
Nbpd2_trim_first_p bpd2_trim_first bpd2_first vdd vdd pmos_rvt l=20n nfin=2 $ gate load, trims this chain's delay
Nbpd2_trim_first_n bpd2_trim_first bpd2_first vss vss nmos_rvt l=20n nfin=2

* SEGMENT 1, HALF A
Napu1_gate_pa apu1_first up vdd vdd pmos_rvt l=20n nfin=1 $ quarter of segment 3, minimum fins set the early stages
Napu1_gate_pb apu1_first seg_en1 vdd vdd pmos_rvt l=20n nfin=1
Napu1_gate_na apu1_first up apu1_gate_stack vss nmos_rvt l=20n nfin=2
Napu1_gate_nb apu1_gate_stack seg_en1 vss vss nmos_rvt l=20n nfin=2
Napu1_drive_p apu1_second apu1_first vdd vdd pmos_rvt l=20n nfin=3 $ 3/3 fins: this chain was early
Napu1_drive_n apu1_second apu1_first vss vss nmos_rvt l=20n nfin=3
Napu1_out_p pu_a1 apu1_second vdd vdd pmos_rvt l=20n nfin=25
Napu1_out_n pu_a1 apu1_second vss vss nmos_rvt l=20n nfin=18
Napd1_gate_pa apd1_first up apd1_gate_stack vdd pmos_rvt l=20n nfin=2
Napd1_gate_pb apd1_gate_stack seg_off1 vdd vdd pmos_rvt l=20n nfin=2
Napd1_gate_na apd1_first up vss vss nmos_rvt l=20n nfin=1
Napd1_gate_nb apd1_first seg_off1 vss vss nmos_rvt l=20n nfin=1
Napd1_drive_p apd1_second apd1_first vdd vdd pmos_rvt l=20n nfin=3
Napd1_drive_n apd1_second apd1_first vss vss nmos_rvt l=20n nfin=2
Napd1_out_p pd_a1 apd1_second vdd vdd pmos_rvt l=20n nfin=15
Napd1_out_n pd_a1 apd1_second vss vss nmos_rvt l=20n nfin=10 $ one fin narrower, halves within 3 ps

* SEGMENT 1, HALF B
Nbpu1_gate_pa bpu1_first dn bpu1_gate_stack vdd pmos_rvt l=20n nfin=2 $ quarter of segment 3, minimum fins set the early stages
Nbpu1_gate_pb bpu1_gate_stack seg_off1 vdd vdd pmos_rvt l=20n nfin=2
Nbpu1_gate_na bpu1_first dn vss vss nmos_rvt l=20n nfin=1
Nbpu1_gate_nb bpu1_first seg_off1 vss vss nmos_rvt l=20n nfin=1
Nbpu1_buffer_p bpu1_second bpu1_first vdd vdd pmos_rvt l=20n nfin=3
Nbpu1_buffer_n bpu1_second bpu1_first vss vss nmos_rvt l=20n nfin=2
Nbpu1_drive_p bpu1_third bpu1_second vdd vdd pmos_rvt l=20n nfin=10
Nbpu1_drive_n bpu1_third bpu1_second vss vss nmos_rvt l=20n nfin=7
Nbpu1_out_p pu_b1 bpu1_third vdd vdd pmos_rvt l=20n nfin=22 $ narrower, as pu_b3
Nbpu1_out_n pu_b1 bpu1_third vss vss nmos_rvt l=20n nfin=18
Nbpd1_gate_pa bpd1_first dn vdd vdd pmos_rvt l=20n nfin=1
Nbpd1_gate_pb bpd1_first seg_en1 vdd vdd pmos_rvt l=20n nfin=1
Nbpd1_gate_na bpd1_first dn bpd1_gate_stack vss nmos_rvt l=20n nfin=2
Nbpd1_gate_nb bpd1_gate_stack seg_en1 vss vss nmos_rvt l=20n nfin=2
Nbpd1_buffer_p bpd1_second bpd1_first vdd vdd pmos_rvt l=20n nfin=2
Nbpd1_buffer_n bpd1_second bpd1_first vss vss nmos_rvt l=20n nfin=2
Nbpd1_drive_p bpd1_third bpd1_second vdd vdd pmos_rvt l=20n nfin=5
Nbpd1_drive_n bpd1_third bpd1_second vss vss nmos_rvt l=20n nfin=4
Nbpd1_out_p pd_b1 bpd1_third vdd vdd pmos_rvt l=20n nfin=14 $ narrower, as pu_b3
Nbpd1_out_n pd_b1 bpd1_third vss vss nmos_rvt l=20n nfin=11

* SEGMENT 0, HALF A
Napu0_gate_pa apu0_first up vdd vdd pmos_rvt l=20n nfin=1 $ one slice: NAND pulldown and drive sized for the delay of segment 1
Napu0_gate_pb apu0_first seg_en0 vdd vdd pmos_rvt l=20n nfin=1
Napu0_gate_na apu0_first up apu0_gate_stack vss nmos_rvt l=20n nfin=2
Napu0_gate_nb apu0_gate_stack seg_en0 vss vss nmos_rvt l=20n nfin=2
Napu0_drive_p apu0_second apu0_first vdd vdd pmos_rvt l=20n nfin=2
Napu0_drive_n apu0_second apu0_first vss vss nmos_rvt l=20n nfin=2
Napu0_out_p pu_a0 apu0_second vdd vdd pmos_rvt l=20n nfin=16 $ wider than half of segment 1, slows the drive stage to its delay
Napu0_out_n pu_a0 apu0_second vss vss nmos_rvt l=20n nfin=11 $ one fin narrower, halves within 3 ps
Napu0_trim_first_p apu0_trim_first apu0_first vdd vdd pmos_rvt l=20n nfin=1 $ gate load, trims this chain's delay
Napu0_trim_first_n apu0_trim_first apu0_first vss vss nmos_rvt l=20n nfin=1
Napu0_trim_second_p apu0_trim_second apu0_second vdd vdd pmos_rvt l=20n nfin=1
Napu0_trim_second_n apu0_trim_second apu0_second vss vss nmos_rvt l=20n nfin=1
Napd0_gate_pa apd0_first up apd0_gate_stack vdd pmos_rvt l=20n nfin=2
Napd0_gate_pb apd0_gate_stack seg_off0 vdd vdd pmos_rvt l=20n nfin=2
Napd0_gate_na apd0_first up vss vss nmos_rvt l=20n nfin=1
Napd0_gate_nb apd0_first seg_off0 vss vss nmos_rvt l=20n nfin=1
Napd0_drive_p apd0_second apd0_first vdd vdd pmos_rvt l=20n nfin=2
Napd0_drive_n apd0_second apd0_first vss vss nmos_rvt l=20n nfin=1
Napd0_out_p pd_a0 apd0_second vdd vdd pmos_rvt l=20n nfin=9
Napd0_out_n pd_a0 apd0_second vss vss nmos_rvt l=20n nfin=5
Napd0_trim_first_p apd0_trim_first apd0_first vdd vdd pmos_rvt l=20n nfin=1 $ gate load, trims this chain's delay
Napd0_trim_first_n apd0_trim_first apd0_first vss vss nmos_rvt l=20n nfin=1

* SEGMENT 0, HALF B
Nbpu0_gate_pa bpu0_first dn bpu0_gate_stack vdd pmos_rvt l=20n nfin=2 $ one slice: early stages kept near segment 1 for its delay
Nbpu0_gate_pb bpu0_gate_stack seg_off0 vdd vdd pmos_rvt l=20n nfin=2
Nbpu0_gate_na bpu0_first dn vss vss nmos_rvt l=20n nfin=1
Nbpu0_gate_nb bpu0_first seg_off0 vss vss nmos_rvt l=20n nfin=1
Nbpu0_buffer_p bpu0_second bpu0_first vdd vdd pmos_rvt l=20n nfin=2
Nbpu0_buffer_n bpu0_second bpu0_first vss vss nmos_rvt l=20n nfin=1
Nbpu0_drive_p bpu0_third bpu0_second vdd vdd pmos_rvt l=20n nfin=5
Nbpu0_drive_n bpu0_third bpu0_second vss vss nmos_rvt l=20n nfin=3
Nbpu0_out_p pu_b0 bpu0_third vdd vdd pmos_rvt l=20n nfin=11 $ narrower, as pu_b3
Nbpu0_out_n pu_b0 bpu0_third vss vss nmos_rvt l=20n nfin=9
Nbpd0_gate_pa bpd0_first dn vdd vdd pmos_rvt l=20n nfin=1
Nbpd0_gate_pb bpd0_first seg_en0 vdd vdd pmos_rvt l=20n nfin=1
Nbpd0_gate_na bpd0_first dn bpd0_gate_stack vss nmos_rvt l=20n nfin=2
Nbpd0_gate_nb bpd0_gate_stack seg_en0 vss vss nmos_rvt l=20n nfin=2
Nbpd0_buffer_p bpd0_second bpd0_first vdd vdd pmos_rvt l=20n nfin=1
Nbpd0_buffer_n bpd0_second bpd0_first vss vss nmos_rvt l=20n nfin=1
Nbpd0_drive_p bpd0_third bpd0_second vdd vdd pmos_rvt l=20n nfin=3
Nbpd0_drive_n bpd0_third bpd0_second vss vss nmos_rvt l=20n nfin=3
Nbpd0_out_p pd_b0 bpd0_third vdd vdd pmos_rvt l=20n nfin=7 $ narrower, as pu_b3
Nbpd0_out_n pd_b0 bpd0_third vss vss nmos_rvt l=20n nfin=6

* TAP SEGMENT 1, HALF A
* Tap half A pulls up while up_post is low and tap half B while dn_post is high, so each
* takes the stage pattern of the opposite main half, sized for the main segments' delay.
Ntap_apu1_gate_pa tap_apu1_first up_post tap_apu1_gate_stack vdd pmos_rvt l=20n nfin=2 $ as half B of segment 1, since this half pulls up on a low rail
Ntap_apu1_gate_pb tap_apu1_gate_stack tap_off1 vdd vdd pmos_rvt l=20n nfin=2
Ntap_apu1_gate_na tap_apu1_first up_post vss vss nmos_rvt l=20n nfin=1
Ntap_apu1_gate_nb tap_apu1_first tap_off1 vss vss nmos_rvt l=20n nfin=1
Ntap_apu1_buffer_p tap_apu1_second tap_apu1_first vdd vdd pmos_rvt l=20n nfin=3
Ntap_apu1_buffer_n tap_apu1_second tap_apu1_first vss vss nmos_rvt l=20n nfin=2
Ntap_apu1_drive_p tap_apu1_third tap_apu1_second vdd vdd pmos_rvt l=20n nfin=10
Ntap_apu1_drive_n tap_apu1_third tap_apu1_second vss vss nmos_rvt l=20n nfin=7
Ntap_apu1_out_p pu_tap_a1 tap_apu1_third vdd vdd pmos_rvt l=20n nfin=22 $ narrower, as the one-slice chains of main half B
Ntap_apu1_out_n pu_tap_a1 tap_apu1_third vss vss nmos_rvt l=20n nfin=18
Ntap_apd1_gate_pa tap_apd1_first up_post vdd vdd pmos_rvt l=20n nfin=1
Ntap_apd1_gate_pb tap_apd1_first tap_en1 vdd vdd pmos_rvt l=20n nfin=1
Ntap_apd1_gate_na tap_apd1_first up_post tap_apd1_gate_stack vss nmos_rvt l=20n nfin=2
Ntap_apd1_gate_nb tap_apd1_gate_stack tap_en1 vss vss nmos_rvt l=20n nfin=2
Ntap_apd1_buffer_p tap_apd1_second tap_apd1_first vdd vdd pmos_rvt l=20n nfin=2
Ntap_apd1_buffer_n tap_apd1_second tap_apd1_first vss vss nmos_rvt l=20n nfin=2
Ntap_apd1_drive_p tap_apd1_third tap_apd1_second vdd vdd pmos_rvt l=20n nfin=5
Ntap_apd1_drive_n tap_apd1_third tap_apd1_second vss vss nmos_rvt l=20n nfin=4
Ntap_apd1_out_p pd_tap_a1 tap_apd1_third vdd vdd pmos_rvt l=20n nfin=14 $ narrower, as tap_apu1_out_p
Ntap_apd1_out_n pd_tap_a1 tap_apd1_third vss vss nmos_rvt l=20n nfin=11

* TAP SEGMENT 1, HALF B
Ntap_bpu1_gate_pa tap_bpu1_first dn_post vdd vdd pmos_rvt l=20n nfin=1 $ as half A of segment 1, since this half pulls up on a high rail
Ntap_bpu1_gate_pb tap_bpu1_first tap_en1 vdd vdd pmos_rvt l=20n nfin=1
Ntap_bpu1_gate_na tap_bpu1_first dn_post tap_bpu1_gate_stack vss nmos_rvt l=20n nfin=2
Ntap_bpu1_gate_nb tap_bpu1_gate_stack tap_en1 vss vss nmos_rvt l=20n nfin=2
Ntap_bpu1_drive_p tap_bpu1_second tap_bpu1_first vdd vdd pmos_rvt l=20n nfin=3 $ 3/3 fins, as apu1_drive
Ntap_bpu1_drive_n tap_bpu1_second tap_bpu1_first vss vss nmos_rvt l=20n nfin=3
Ntap_bpu1_out_p pu_tap_b1 tap_bpu1_second vdd vdd pmos_rvt l=20n nfin=23 $ narrower, tap half B was early pulling up
Ntap_bpu1_out_n pu_tap_b1 tap_bpu1_second vss vss nmos_rvt l=20n nfin=18
Ntap_bpd1_gate_pa tap_bpd1_first dn_post tap_bpd1_gate_stack vdd pmos_rvt l=20n nfin=2
Ntap_bpd1_gate_pb tap_bpd1_gate_stack tap_off1 vdd vdd pmos_rvt l=20n nfin=2
Ntap_bpd1_gate_na tap_bpd1_first dn_post vss vss nmos_rvt l=20n nfin=1
Ntap_bpd1_gate_nb tap_bpd1_first tap_off1 vss vss nmos_rvt l=20n nfin=1
Ntap_bpd1_drive_p tap_bpd1_second tap_bpd1_first vdd vdd pmos_rvt l=20n nfin=3
Ntap_bpd1_drive_n tap_bpd1_second tap_bpd1_first vss vss nmos_rvt l=20n nfin=2
Ntap_bpd1_out_p pd_tap_b1 tap_bpd1_second vdd vdd pmos_rvt l=20n nfin=14 $ narrower, as tap_bpu1_out_p
Ntap_bpd1_out_n pd_tap_b1 tap_bpd1_second vss vss nmos_rvt l=20n nfin=10 $ one fin narrower

* TAP SEGMENT 0, HALF A
Ntap_apu0_gate_pa tap_apu0_first up_post tap_apu0_gate_stack vdd pmos_rvt l=20n nfin=2 $ as half B of segment 0
Ntap_apu0_gate_pb tap_apu0_gate_stack tap_off0 vdd vdd pmos_rvt l=20n nfin=2
Ntap_apu0_gate_na tap_apu0_first up_post vss vss nmos_rvt l=20n nfin=1
Ntap_apu0_gate_nb tap_apu0_first tap_off0 vss vss nmos_rvt l=20n nfin=1
Ntap_apu0_buffer_p tap_apu0_second tap_apu0_first vdd vdd pmos_rvt l=20n nfin=2
Ntap_apu0_buffer_n tap_apu0_second tap_apu0_first vss vss nmos_rvt l=20n nfin=1
Ntap_apu0_drive_p tap_apu0_third tap_apu0_second vdd vdd pmos_rvt l=20n nfin=5
Ntap_apu0_drive_n tap_apu0_third tap_apu0_second vss vss nmos_rvt l=20n nfin=3
Ntap_apu0_out_p pu_tap_a0 tap_apu0_third vdd vdd pmos_rvt l=20n nfin=11 $ narrower, as tap_apu1_out_p
Ntap_apu0_out_n pu_tap_a0 tap_apu0_third vss vss nmos_rvt l=20n nfin=9
Ntap_apd0_gate_pa tap_apd0_first up_post vdd vdd pmos_rvt l=20n nfin=1
Ntap_apd0_gate_pb tap_apd0_first tap_en0 vdd vdd pmos_rvt l=20n nfin=1
Ntap_apd0_gate_na tap_apd0_first up_post tap_apd0_gate_stack vss nmos_rvt l=20n nfin=2
Ntap_apd0_gate_nb tap_apd0_gate_stack tap_en0 vss vss nmos_rvt l=20n nfin=2
Ntap_apd0_buffer_p tap_apd0_second tap_apd0_first vdd vdd pmos_rvt l=20n nfin=1
Ntap_apd0_buffer_n tap_apd0_second tap_apd0_first vss vss nmos_rvt l=20n nfin=1
Ntap_apd0_drive_p tap_apd0_third tap_apd0_second vdd vdd pmos_rvt l=20n nfin=3
Ntap_apd0_drive_n tap_apd0_third tap_apd0_second vss vss nmos_rvt l=20n nfin=3
Ntap_apd0_out_p pd_tap_a0 tap_apd0_third vdd vdd pmos_rvt l=20n nfin=7 $ narrower, as tap_apu1_out_p
Ntap_apd0_out_n pd_tap_a0 tap_apd0_third vss vss nmos_rvt l=20n nfin=6

* TAP SEGMENT 0, HALF B
Ntap_bpu0_gate_pa tap_bpu0_first dn_post vdd vdd pmos_rvt l=20n nfin=1 $ as half A of segment 0
Ntap_bpu0_gate_pb tap_bpu0_first tap_en0 vdd vdd pmos_rvt l=20n nfin=1
Ntap_bpu0_gate_na tap_bpu0_first dn_post tap_bpu0_gate_stack vss nmos_rvt l=20n nfin=2
Ntap_bpu0_gate_nb tap_bpu0_gate_stack tap_en0 vss vss nmos_rvt l=20n nfin=2
Ntap_bpu0_drive_p tap_bpu0_second tap_bpu0_first vdd vdd pmos_rvt l=20n nfin=2
Ntap_bpu0_drive_n tap_bpu0_second tap_bpu0_first vss vss nmos_rvt l=20n nfin=2
Ntap_bpu0_out_p pu_tap_b0 tap_bpu0_second vdd vdd pmos_rvt l=20n nfin=15 $ narrower, as tap_bpu1_out_p
Ntap_bpu0_out_n pu_tap_b0 tap_bpu0_second vss vss nmos_rvt l=20n nfin=11 $ one fin narrower
Ntap_bpu0_trim_first_p tap_bpu0_trim_first tap_bpu0_first vdd vdd pmos_rvt l=20n nfin=1 $ gate load, trims this chain's delay
Ntap_bpu0_trim_first_n tap_bpu0_trim_first tap_bpu0_first vss vss nmos_rvt l=20n nfin=1
Ntap_bpu0_trim_second_p tap_bpu0_trim_second tap_bpu0_second vdd vdd pmos_rvt l=20n nfin=1
Ntap_bpu0_trim_second_n tap_bpu0_trim_second tap_bpu0_second vss vss nmos_rvt l=20n nfin=1
Ntap_bpd0_gate_pa tap_bpd0_first dn_post tap_bpd0_gate_stack vdd pmos_rvt l=20n nfin=2
Ntap_bpd0_gate_pb tap_bpd0_gate_stack tap_off0 vdd vdd pmos_rvt l=20n nfin=2
Ntap_bpd0_gate_na tap_bpd0_first dn_post vss vss nmos_rvt l=20n nfin=1
Ntap_bpd0_gate_nb tap_bpd0_first tap_off0 vss vss nmos_rvt l=20n nfin=1
Ntap_bpd0_drive_p tap_bpd0_second tap_bpd0_first vdd vdd pmos_rvt l=20n nfin=2
Ntap_bpd0_drive_n tap_bpd0_second tap_bpd0_first vss vss nmos_rvt l=20n nfin=1
Ntap_bpd0_out_p pd_tap_b0 tap_bpd0_second vdd vdd pmos_rvt l=20n nfin=8 $ narrower, as tap_bpu1_out_p
Ntap_bpd0_out_n pd_tap_b0 tap_bpd0_second vss vss nmos_rvt l=20n nfin=5
Ntap_bpd0_trim_first_p tap_bpd0_trim_first tap_bpd0_first vdd vdd pmos_rvt l=20n nfin=1 $ gate load, trims this chain's delay
Ntap_bpd0_trim_first_n tap_bpd0_trim_first tap_bpd0_first vss vss nmos_rvt l=20n nfin=1

* TAP RAIL LOAD
* The post-cursor serialisers see a third of the main rails' gate load, and their rails then
* cross about 3 ps early. Inverters make up the difference, so that the tap lands with the main
* edges. An inverter has no node without a DC path, unlike a MOS capacitor on a rail.
Nload_up_post_p up_post_load up_post vdd vdd pmos_rvt l=20n nfin=8 $ 8/6 and 7/7 fins set in the driver bench
Nload_up_post_n up_post_load up_post vss vss nmos_rvt l=20n nfin=6
Nload_dn_post_p dn_post_load dn_post vdd vdd pmos_rvt l=20n nfin=7
Nload_dn_post_n dn_post_load dn_post vss vss nmos_rvt l=20n nfin=7

* WIRE LOADS
cw_seg_off0 seg_off0 vss {cwire*cspread}
cw_seg_off1 seg_off1 vss {cwire*cspread}
cw_seg_off2 seg_off2 vss {cwire*cspread}
cw_seg_off3 seg_off3 vss {cwire*cspread}
cw_tap_off0 tap_off0 vss {cwire*cspread}
cw_tap_off1 tap_off1 vss {cwire*cspread}
cw_apu3_gate_stack apu3_gate_stack vss {cwire*cspread}
cw_apu3_first apu3_first vss {cwire*cspread}
cw_apu3_second apu3_second vss {cwire*cspread}
cw_apd3_gate_stack apd3_gate_stack vss {cwire*cspread}
cw_apd3_first apd3_first vss {cwire*cspread}
cw_apd3_second apd3_second vss {cwire*cspread}
cw_bpu3_gate_stack bpu3_gate_stack vss {cwire*cspread}
cw_bpu3_first bpu3_first vss {cwire*cspread}
cw_bpu3_second bpu3_second vss {cwire*cspread}
cw_bpu3_third bpu3_third vss {cwire*cspread}
cw_bpd3_gate_stack bpd3_gate_stack vss {cwire*cspread}
cw_bpd3_first bpd3_first vss {cwire*cspread}
cw_bpd3_second bpd3_second vss {cwire*cspread}
cw_bpd3_third bpd3_third vss {cwire*cspread}
cw_apu2_gate_stack apu2_gate_stack vss {cwire*cspread}
cw_apu2_first apu2_first vss {cwire*cspread}
cw_apu2_second apu2_second vss {cwire*cspread}
cw_apd2_gate_stack apd2_gate_stack vss {cwire*cspread}
cw_apd2_first apd2_first vss {cwire*cspread}
cw_apd2_second apd2_second vss {cwire*cspread}
cw_bpu2_gate_stack bpu2_gate_stack vss {cwire*cspread}
cw_bpu2_first bpu2_first vss {cwire*cspread}
cw_bpu2_second bpu2_second vss {cwire*cspread}
cw_bpu2_third bpu2_third vss {cwire*cspread}
cw_bpd2_gate_stack bpd2_gate_stack vss {cwire*cspread}
cw_bpd2_first bpd2_first vss {cwire*cspread}
cw_bpd2_second bpd2_second vss {cwire*cspread}
cw_bpd2_third bpd2_third vss {cwire*cspread}
cw_apu1_gate_stack apu1_gate_stack vss {cwire*cspread}
cw_apu1_first apu1_first vss {cwire*cspread}
cw_apu1_second apu1_second vss {cwire*cspread}
cw_apd1_gate_stack apd1_gate_stack vss {cwire*cspread}
cw_apd1_first apd1_first vss {cwire*cspread}
cw_apd1_second apd1_second vss {cwire*cspread}
cw_bpu1_gate_stack bpu1_gate_stack vss {cwire*cspread}
cw_bpu1_first bpu1_first vss {cwire*cspread}
cw_bpu1_second bpu1_second vss {cwire*cspread}
cw_bpu1_third bpu1_third vss {cwire*cspread}
cw_bpd1_gate_stack bpd1_gate_stack vss {cwire*cspread}
cw_bpd1_first bpd1_first vss {cwire*cspread}
cw_bpd1_second bpd1_second vss {cwire*cspread}
cw_bpd1_third bpd1_third vss {cwire*cspread}
cw_apu0_gate_stack apu0_gate_stack vss {cwire*cspread}
cw_apu0_first apu0_first vss {cwire*cspread}
cw_apu0_second apu0_second vss {cwire*cspread}
cw_apd0_gate_stack apd0_gate_stack vss {cwire*cspread}
cw_apd0_first apd0_first vss {cwire*cspread}
cw_apd0_second apd0_second vss {cwire*cspread}
cw_bpu0_gate_stack bpu0_gate_stack vss {cwire*cspread}
cw_bpu0_first bpu0_first vss {cwire*cspread}
cw_bpu0_second bpu0_second vss {cwire*cspread}
cw_bpu0_third bpu0_third vss {cwire*cspread}
cw_bpd0_gate_stack bpd0_gate_stack vss {cwire*cspread}
cw_bpd0_first bpd0_first vss {cwire*cspread}
cw_bpd0_second bpd0_second vss {cwire*cspread}
cw_bpd0_third bpd0_third vss {cwire*cspread}
cw_tap_apu1_gate_stack tap_apu1_gate_stack vss {cwire*cspread}
cw_tap_apu1_first tap_apu1_first vss {cwire*cspread}
cw_tap_apu1_second tap_apu1_second vss {cwire*cspread}
cw_tap_apu1_third tap_apu1_third vss {cwire*cspread}
cw_tap_apd1_gate_stack tap_apd1_gate_stack vss {cwire*cspread}
cw_tap_apd1_first tap_apd1_first vss {cwire*cspread}
cw_tap_apd1_second tap_apd1_second vss {cwire*cspread}
cw_tap_apd1_third tap_apd1_third vss {cwire*cspread}
cw_tap_bpu1_gate_stack tap_bpu1_gate_stack vss {cwire*cspread}
cw_tap_bpu1_first tap_bpu1_first vss {cwire*cspread}
cw_tap_bpu1_second tap_bpu1_second vss {cwire*cspread}
cw_tap_bpd1_gate_stack tap_bpd1_gate_stack vss {cwire*cspread}
cw_tap_bpd1_first tap_bpd1_first vss {cwire*cspread}
cw_tap_bpd1_second tap_bpd1_second vss {cwire*cspread}
cw_tap_apu0_gate_stack tap_apu0_gate_stack vss {cwire*cspread}
cw_tap_apu0_first tap_apu0_first vss {cwire*cspread}
cw_tap_apu0_second tap_apu0_second vss {cwire*cspread}
cw_tap_apu0_third tap_apu0_third vss {cwire*cspread}
cw_tap_apd0_gate_stack tap_apd0_gate_stack vss {cwire*cspread}
cw_tap_apd0_first tap_apd0_first vss {cwire*cspread}
cw_tap_apd0_second tap_apd0_second vss {cwire*cspread}
cw_tap_apd0_third tap_apd0_third vss {cwire*cspread}
cw_tap_bpu0_gate_stack tap_bpu0_gate_stack vss {cwire*cspread}
cw_tap_bpu0_first tap_bpu0_first vss {cwire*cspread}
cw_tap_bpu0_second tap_bpu0_second vss {cwire*cspread}
cw_tap_bpd0_gate_stack tap_bpd0_gate_stack vss {cwire*cspread}
cw_tap_bpd0_first tap_bpd0_first vss {cwire*cspread}
cw_tap_bpd0_second tap_bpd0_second vss {cwire*cspread}
cw_up_post_load up_post_load vss {cwire*cspread}
cw_dn_post_load dn_post_load vss {cwire*cspread}
cw_apd2_trim_first apd2_trim_first vss {cwire*cspread}
cw_bpu2_trim_first bpu2_trim_first vss {cwire*cspread}
cw_bpd2_trim_first bpd2_trim_first vss {cwire*cspread}
cw_apu0_trim_first apu0_trim_first vss {cwire*cspread}
cw_apu0_trim_second apu0_trim_second vss {cwire*cspread}
cw_apd0_trim_first apd0_trim_first vss {cwire*cspread}
cw_tap_bpu0_trim_first tap_bpu0_trim_first vss {cwire*cspread}
cw_tap_bpu0_trim_second tap_bpu0_trim_second vss {cwire*cspread}
cw_tap_bpd0_trim_first tap_bpd0_trim_first vss {cwire*cspread}

* DUMMY OUTPUT LOADS
* The trims and rail inverters drive no gate. With their own drains and a wire as the only load,
* such an output settles within a fraction of a picosecond, and at the 3 ps step of the lane deck
* the solver's corrections on it grew until the solution overflowed. Each output carries about
* the load of the next stage that its pattern stands for.
cl_up_post_load up_post_load vss {2.45e-15*cspread}
cl_dn_post_load dn_post_load vss {2.45e-15*cspread}
cl_apd2_trim_first apd2_trim_first vss {1.05e-15*cspread}
cl_bpu2_trim_first bpu2_trim_first vss {0.7e-15*cspread}
cl_bpd2_trim_first bpd2_trim_first vss {0.7e-15*cspread}
cl_apu0_trim_first apu0_trim_first vss {0.35e-15*cspread}
cl_apu0_trim_second apu0_trim_second vss {0.35e-15*cspread}
cl_apd0_trim_first apd0_trim_first vss {0.35e-15*cspread}
cl_tap_bpu0_trim_first tap_bpu0_trim_first vss {0.35e-15*cspread}
cl_tap_bpu0_trim_second tap_bpu0_trim_second vss {0.35e-15*cspread}
cl_tap_bpd0_trim_first tap_bpd0_trim_first vss {0.35e-15*cspread}

* SERIES PAIR BLEEDS
* While a segment is off, the middle node of its gates' series pair sits between two off
* channels. 10 Mohm across the data device gives it a DC path (0.1 uA at most).
rapu3_bleed apu3_first apu3_gate_stack {10meg*rspread}
rapd3_bleed apd3_first apd3_gate_stack {10meg*rspread}
rbpu3_bleed bpu3_first bpu3_gate_stack {10meg*rspread}
rbpd3_bleed bpd3_first bpd3_gate_stack {10meg*rspread}
rapu2_bleed apu2_first apu2_gate_stack {10meg*rspread}
rapd2_bleed apd2_first apd2_gate_stack {10meg*rspread}
rbpu2_bleed bpu2_first bpu2_gate_stack {10meg*rspread}
rbpd2_bleed bpd2_first bpd2_gate_stack {10meg*rspread}
rapu1_bleed apu1_first apu1_gate_stack {10meg*rspread}
rapd1_bleed apd1_first apd1_gate_stack {10meg*rspread}
rbpu1_bleed bpu1_first bpu1_gate_stack {10meg*rspread}
rbpd1_bleed bpd1_first bpd1_gate_stack {10meg*rspread}
rapu0_bleed apu0_first apu0_gate_stack {10meg*rspread}
rapd0_bleed apd0_first apd0_gate_stack {10meg*rspread}
rbpu0_bleed bpu0_first bpu0_gate_stack {10meg*rspread}
rbpd0_bleed bpd0_first bpd0_gate_stack {10meg*rspread}
rtap_apu1_bleed tap_apu1_first tap_apu1_gate_stack {10meg*rspread}
rtap_apd1_bleed tap_apd1_first tap_apd1_gate_stack {10meg*rspread}
rtap_bpu1_bleed tap_bpu1_first tap_bpu1_gate_stack {10meg*rspread}
rtap_bpd1_bleed tap_bpd1_first tap_bpd1_gate_stack {10meg*rspread}
rtap_apu0_bleed tap_apu0_first tap_apu0_gate_stack {10meg*rspread}
rtap_apd0_bleed tap_apd0_first tap_apd0_gate_stack {10meg*rspread}
rtap_bpu0_bleed tap_bpu0_first tap_bpu0_gate_stack {10meg*rspread}
rtap_bpd0_bleed tap_bpd0_first tap_bpd0_gate_stack {10meg*rspread}
.ends predriver
