.subckt clock_phases vdd vss clk d d_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dac_a dac_b gap

* CLOCK INPUT
xmclkn clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmclkp clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHASE 1
xmhead1n1 start1_b clk head1s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhead1n2 head1s free1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhead1p1 start1_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhead1p2 start1_b free1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcstart1 start1_b vss cap_cmim w=7.1u l=7.1u $ 76 fF, slows the phase start over several time steps and holds it a nanosecond after the gap
xmearly1n p1e start1_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmearly1p p1e start1_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmearly1_bn p1e_b p1e vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmearly1_bp p1e_b p1e vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlead1_drive_n lead1 p1e vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong, so the lead resets at once
xlead1_drive_p lead1 p1e vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starved rise, lead of the early phase
xc1lead lead1 vss cap_cmim w=7u l=7u
xmlead1n late1 lead1 vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L against crowbar on the slow ramp
xmlead1p late1 lead1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclate1 late1 vss cap_cmim w=4.1u l=4.1u $ 25 fF, slows the delayed edge over several time steps
xmlate1_bn1 p1_b p1e vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ early rise, late fall
xmlate1_bn2 p1_b late1 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmlate1_bp1 late1_s p1e vdd vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmlate1_bp2 p1_b late1 late1_s vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmlate1n p1 p1_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmlate1p p1 p1_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdelay1_drive_n delay1 p1_b vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved fall, non-overlap after phase 1
xdelay1_drive_p delay1 p1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong, withdraws phase 2 at once
xc1delay delay1 vss cap_cmim w=11.5u l=11.5u
xmfree2n free2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L against crowbar on the slow ramp
xmfree2p free2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcfree2 free2 vss cap_cmim w=5.8u l=5.8u $ 50 fF, slows the delayed edge over several time steps

* PHASE 2
xmhead2n1 start2_b clk_b head2s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhead2n2 head2s free2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhead2p1 start2_b clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhead2p2 start2_b free2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcstart2 start2_b vss cap_cmim w=5.8u l=5.8u $ 50 fF, slows the phase start over several time steps
xmearly2n p2e start2_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmearly2p p2e start2_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmearly2_bn p2e_b p2e vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmearly2_bp p2e_b p2e vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlead2_drive_n lead2 p2e vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong, so the lead resets at once
xlead2_drive_p lead2 p2e vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starved rise, lead of the early phase
xc2lead lead2 vss cap_cmim w=7u l=7u
xmlead2n late2 lead2 vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L against crowbar on the slow ramp
xmlead2p late2 lead2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclate2 late2 vss cap_cmim w=4.1u l=4.1u $ 25 fF, slows the delayed edge over several time steps
xmlate2_bn1 p2_b p2e vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ early rise, late fall
xmlate2_bn2 p2_b late2 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmlate2_bp1 late2_s p2e vdd vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmlate2_bp2 p2_b late2 late2_s vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmlate2n p2 p2_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmlate2p p2 p2_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdelay2_drive_n delay2 p2_b vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved fall, sets the gap after phase 2
xdelay2_drive_p delay2 p2_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong, withdraws phase 1 at once
xc2delay delay2 vss cap_cmim w=11.5u l=11.5u
xmfree1n free1 delay2 vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L against crowbar on the slow ramp
xmfree1p free1 delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcfree1 free1 vss cap_cmim w=5.8u l=5.8u $ 50 fF, slows the delayed edge over several time steps

* DAC PHASES
xmadn p1 d dac_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmadp p1 d_b dac_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmabn p2 d_b dac_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmabp p2 d dac_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbdn p2 d dac_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbdp p2 d_b dac_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbbn p1 d_b dac_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbbp p1 d dac_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GAP
xmgapp1 gapp1 dac_a vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgapp2 gapp2 dac_b gapp1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgapp3 ready free1 gapp2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ next to ready, so no stack node floats at mid-supply through a phase
xmgapn1 ready free1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, ends the gap a nanosecond before phase 1
xmgapn2 ready dac_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgapn3 ready dac_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgap_bn gap_b ready vss vss sg13_lv_nmos w=0.3u l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starved fall, starts the gap a nanosecond after the DAC phases end
xmgap_bp gap_b ready vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends the gap within a nanosecond
xcgap_b gap_b vss cap_cmim w=5.8u l=5.8u $ 50 fF, sets that delay with the starved fall
xmgapn gap gap_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ no faster than the phase edges
xmgapp gap gap_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends clock_phases
