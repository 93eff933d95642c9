* nr_top: the NeedRef macro, sequencer and analog part, wiring only
.subckt nr_top VDDA VSSA VDDD VSSD EN CLK READY VREF
xseq CLK EN KICK BOOST READY VDDD VSSD nr_seq
xana VDDA VSSA VDDD EN KICK BOOST VREF FB FB nr_analog
.ends nr_top
