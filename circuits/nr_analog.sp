* nr_analog: core, start-up, buffer and level shifters, wiring only
* FB and INN are joined outside, so the loop bench can open them
.subckt nr_analog VDDA VSSA VDDD EN KICK BOOST VREF FB INN
xlsen VDDA VSSA VDDD EN EN_HV ENB_HV nr_ls
xlskick VDDA VSSA VDDD KICK KICK_HV KICKB_HV nr_ls
xlsboost VDDA VSSA VDDD BOOST BOOST_HV BOOSTB_HV nr_ls
xpre VDDA VSSA VQ NG EN_HV ENB_HV nr_prereg
xcore VQ VSSA EN_HV ENB_HV NG PG PC VBG IBUF nr_core
xstart VQ VSSA ENB_HV KICK_HV KICKB_HV NG PG PC nr_startup
xbuf VDDA VSSA VBG INN FB VREF IBUF EN_HV ENB_HV BOOST_HV nr_buffer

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
