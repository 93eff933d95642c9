* nr_analog: core, start-up, buffer, PTAT output and level shifters, wiring only
* FB and INN are joined outside, so the loop bench can open them
* TQ5..TQ0: the trim code that the sequencer holds, in the logic domain
.subckt nr_analog VDDA VSSA VDDD EN KICK BOOST TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 VREF FB INN IPTAT
xlsen VDDA VSSA VDDD EN EN_HV ENB_HV nr_ls
xlskick VDDA VSSA VDDD KICK KICK_HV KICKB_HV nr_ls
xlsboost VDDA VSSA VDDD BOOST BOOST_HV BOOSTB_HV nr_ls
* the trim code to the tap tree's gates, on VQ: on VDDA the gates carried VDDA's ripple into INP
* through the switches' gate capacitance (least PSRR 31.7 dB, tt, schematic core); on VQ 49.2 dB
* (psrr at tt, extracted core, scratch run). Through a 100 kOhm, 5 pF filter from VQ it read 50.7 dB,
* but the shifters' slow supply at the transient operating points stopped the model's block run
* at -5 C (tt). No dc current flows; the gates swing to VQ's level. nr_lsq, not nr_ls, whose
* vddd-loss detector has a pmos source on vddd over a well on the supply (circuits/nr_lsq.sp)
xlst0 VQ VSSA VDDD TQ0 T0 TB0 nr_lsq
xlst1 VQ VSSA VDDD TQ1 T1 TB1 nr_lsq
xlst2 VQ VSSA VDDD TQ2 T2 TB2 nr_lsq
xlst3 VQ VSSA VDDD TQ3 T3 TB3 nr_lsq
xlst4 VQ VSSA VDDD TQ4 T4 TB4 nr_lsq
xlst5 VQ VSSA VDDD TQ5 T5 TB5 nr_lsq
xpre VDDA VSSA VQ NG PG PC EN_HV ENB_HV nr_prereg
xcore VQ VSSA EN_HV ENB_HV NG PG PC VBG IBUF INP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 nr_core
xstart VQ VSSA ENB_HV KICK_HV KICKB_HV NG PG PC nr_startup
xbuf VDDA VSSA INP INN FB VREF IBUF EN_HV ENB_HV BOOST_HV nr_buffer
xptat VQ VSSA PG PC EN_HV ENB_HV IPTAT nr_ptat

* wire load estimates between blocks, about 0.2 fF/um of route
* core to start-up and buffer, about 100 um each: 20 fF
xcwng NG VSSA cap_cmim w=3.6u l=3.6u
xcwpg PG VSSA cap_cmim w=3.6u l=3.6u
xcwpc PC VSSA cap_cmim w=3.6u l=3.6u
xcwibuf IBUF VSSA cap_cmim w=3.6u l=3.6u
* pre-regulator to core and start-up, about 100 um: 20 fF
xcwvq VQ VSSA cap_cmim w=3.6u l=3.6u
* power-down lines run to every block, about 250 um: 50 fF
xcwen EN_HV VSSA cap_cmim w=5.8u l=5.8u
xcwenb ENB_HV VSSA cap_cmim w=5.8u l=5.8u
* kick to the start-up and boost to the buffer, about 100 um: 20 fF
xcwkick KICK_HV VSSA cap_cmim w=3.6u l=3.6u
xcwkickb KICKB_HV VSSA cap_cmim w=3.6u l=3.6u
xcwboost BOOST_HV VSSA cap_cmim w=3.6u l=3.6u
.ends nr_analog
