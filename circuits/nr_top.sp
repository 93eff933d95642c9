* nr_top: the NeedRef macro, sequencer and analog part, wiring only
.subckt nr_top VDDA VSSA VDDD VSSD EN CLK READY VREF
xseq CLK EN KICK BOOST READY VDDD VSSD nr_seq
xana VDDA VSSA VDDD EN KICK BOOST VREF FB FB nr_analog

* wire load estimates: EN and CLK from the pins to the sequencer and the EN shifter, about 40 fF
* without them EN was a few fF of gate behind the bench's 1 kOhm, and ngspice stopped there
* with 'timestep too small' unless the step was capped
xcwen EN VSSD cap_cmim w=5.2u l=5.2u
xcwclk CLK VSSD cap_cmim w=5.2u l=5.2u
.ends nr_top
