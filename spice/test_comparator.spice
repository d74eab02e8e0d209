* test comparator
.subckt test_comparator inp inn strobe cmp vbn vcc vdd_dig gnd

* amplify the input difference
XMtail preamp_tail vbn gnd gnd sg13_hv_nmos w=5u l=1u ng=1 $ 5 um on vbn: 50 uA tail
XMinputa preamp_n inp preamp_tail gnd sg13_hv_nmos w=20u l=1u ng=4 $ 20 um2 gate: 2.2 mV sigma pair offset
XMinputb preamp_p inn preamp_tail gnd sg13_hv_nmos w=20u l=1u ng=4 $ 20 um2 gate: 2.2 mV sigma pair offset
XRloada vcc preamp_n gnd rppd w=1u l=116.5u $ 30 kOhm: 0.75 V drop at 25 uA, tracks IREF
XRloadb vcc preamp_p gnd rppd w=1u l=116.5u $ 30 kOhm: 0.75 V drop at 25 uA, tracks IREF

* shift strobe up to vcc
* The inverter PMOS well is tied to vdd_dig, its own source, because a vcc well would raise its
* threshold at 1.08 V supply.
XMinvertn strobe_b strobe gnd gnd sg13_hv_nmos w=2u l=0.45u $ drives the 8 um shifter gate
XMinvertp strobe_b strobe vdd_dig vdd_dig sg13_hv_pmos w=6u l=0.45u $ wide for 1.08 V gate drive, sets the reset edge
XMshifta shift_b strobe gnd gnd sg13_hv_nmos w=8u l=0.45u $ 8x the PMOS to win at 1.08 V gate drive
XMshiftb shift strobe_b gnd gnd sg13_hv_nmos w=8u l=0.45u $ 8x the PMOS to win at 1.08 V gate drive
XMshiftc shift_b shift vcc vcc sg13_hv_pmos w=1u l=0.45u $ weak pull-up, 2 um already fails at slow_cold
XMshiftd shift shift_b vcc vcc sg13_hv_pmos w=1u l=0.45u $ weak pull-up, 2 um already fails at slow_cold
XMclockn clk shift_b gnd gnd sg13_hv_nmos w=2u l=0.45u $ drives latch tail and four reset gates
XMclockp clk shift_b vcc vcc sg13_hv_pmos w=4u l=0.45u $ drives latch tail and four reset gates

* regenerate while clk is high
XMlatchtail latch_tail clk gnd gnd sg13_hv_nmos w=4u l=0.45u $ matches the input pair for fast discharge
XMlatchinputa mid_n preamp_p latch_tail gnd sg13_hv_nmos w=4u l=0.45u $ 1.8 um2: 7 mV sigma, divided by preamp gain
XMlatchinputb mid_p preamp_n latch_tail gnd sg13_hv_nmos w=4u l=0.45u $ 1.8 um2: 7 mV sigma, divided by preamp gain
XMcrossna latch_n latch_p mid_n gnd sg13_hv_nmos w=2u l=0.45u $ half the input width, light output load
XMcrossnb latch_p latch_n mid_p gnd sg13_hv_nmos w=2u l=0.45u $ half the input width, light output load
XMcrosspa latch_n latch_p vcc vcc sg13_hv_pmos w=2u l=0.45u $ restores the high side to vcc
XMcrosspb latch_p latch_n vcc vcc sg13_hv_pmos w=2u l=0.45u $ restores the high side to vcc
XMresetna latch_n clk vcc vcc sg13_hv_pmos w=1u l=0.45u $ resets the outputs in under 1 ns at slow corners
XMresetnb latch_p clk vcc vcc sg13_hv_pmos w=1u l=0.45u $ resets the outputs in under 1 ns at slow corners
XMresetma mid_n clk vcc vcc sg13_hv_pmos w=1u l=0.45u $ clears the previous decision from mid nodes
XMresetmb mid_p clk vcc vcc sg13_hv_pmos w=1u l=0.45u $ clears the previous decision from mid nodes

* buffer the latch outputs
* Both latch outputs are buffered before the hold latch, so every decision starts from the same
* load. Driving the hold latch directly gave a state-dependent load that repeated the last decision.
XMbufferna decide_p latch_n gnd gnd sg13_hv_nmos w=1u l=0.45u $ minimum size, light load on the latch
XMbufferpa decide_p latch_n vcc vcc sg13_hv_pmos w=2u l=0.45u $ twice the NMOS for PMOS mobility
XMbuffernb decide_n latch_p gnd gnd sg13_hv_nmos w=1u l=0.45u $ minimum size, light load on the latch
XMbufferpb decide_n latch_p vcc vcc sg13_hv_pmos w=2u l=0.45u $ twice the NMOS for PMOS mobility

* hold the decision through reset
XMholdpa stack_a decide_n vcc vcc sg13_hv_pmos w=2u l=0.45u $ series pair, twice the NMOS
XMholdpb hold hold_b stack_a vcc sg13_hv_pmos w=2u l=0.45u $ series pair, twice the NMOS
XMholdna hold decide_n gnd gnd sg13_hv_nmos w=1u l=0.45u $ minimum size, parallel pull-down
XMholdnb hold hold_b gnd gnd sg13_hv_nmos w=1u l=0.45u $ minimum size, parallel pull-down
XMholdpc stack_b decide_p vcc vcc sg13_hv_pmos w=2u l=0.45u $ same as the hold side for symmetry
XMholdpd hold_b hold stack_b vcc sg13_hv_pmos w=2u l=0.45u $ same as the hold side for symmetry
XMholdnc hold_b decide_p gnd gnd sg13_hv_nmos w=1u l=0.45u $ same as the hold side for symmetry
XMholdnd hold_b hold gnd gnd sg13_hv_nmos w=1u l=0.45u $ same as the hold side for symmetry

* shift the result down to vdd_dig
* All output devices are NMOS, so the vcc-level gates rather than the 1.08 V supply set the drive.
* The pull-ups still reach vdd_dig because their gates sit more than a threshold above it. The
* decide pair drives cmp one hold-latch stage ahead of hold and hold_b to save about 0.3 ns.
XMoutputup cmp hold vdd_dig gnd sg13_hv_nmos w=2u l=0.45u $ source follower, 2x the pull-down
XMoutputdown cmp hold_b gnd gnd sg13_hv_nmos w=1u l=0.45u $ gate at vcc, ample drive
XMfastup cmp decide_p vdd_dig gnd sg13_hv_nmos w=2u l=0.45u $ same as the hold pull-up
XMfastdown cmp decide_n gnd gnd sg13_hv_nmos w=1u l=0.45u $ same as the hold pull-down

.ends test_comparator
