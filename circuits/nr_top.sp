* nr_top: the NeedRef macro, sequencer, TRIM pin pulls and analog part, wiring only
.subckt nr_top VDDA VSSA VDDD VSSD EN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY VREF IPTAT
xseq CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 KICK BOOST READY TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 VDDD VSSD nr_seq
xtrim VDDD VSSD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 nr_trimin
xana VDDA VSSA VDDD EN KICK BOOST TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 VREF FB FB IPTAT nr_analog

* wire load estimates: EN and CLK from the pins to the sequencer and the EN shifter, about 40 fF
* without them EN was a few fF of gate behind the bench's 1 kOhm, and ngspice stopped there
* with 'timestep too small' unless the step was capped
xcwen EN VSSD cap_cmim w=5.2u l=5.2u
xcwclk CLK VSSD cap_cmim w=5.2u l=5.2u

* TRIM pins to the sequencer, about 40 fF each as EN and CLK
xcwt0 TRIM0 VSSD cap_cmim w=5.2u l=5.2u
xcwt1 TRIM1 VSSD cap_cmim w=5.2u l=5.2u
xcwt2 TRIM2 VSSD cap_cmim w=5.2u l=5.2u
xcwt3 TRIM3 VSSD cap_cmim w=5.2u l=5.2u
xcwt4 TRIM4 VSSD cap_cmim w=5.2u l=5.2u
xcwt5 TRIM5 VSSD cap_cmim w=5.2u l=5.2u

* held code from the sequencer to the six shifters, about 100 um each: 20 fF
xcwq0 TQ0 VSSD cap_cmim w=3.6u l=3.6u
xcwq1 TQ1 VSSD cap_cmim w=3.6u l=3.6u
xcwq2 TQ2 VSSD cap_cmim w=3.6u l=3.6u
xcwq3 TQ3 VSSD cap_cmim w=3.6u l=3.6u
xcwq4 TQ4 VSSD cap_cmim w=3.6u l=3.6u
xcwq5 TQ5 VSSD cap_cmim w=3.6u l=3.6u
.ends nr_top
