* nr_analog: core, start-up, buffer and level shifters, wiring only
* FB and INN are joined outside, so the loop bench can open them
.subckt nr_analog VDDA VSSA VDDD EN KICK BOOST VREF FB INN
xlsen VDDA VSSA VDDD EN EN_HV ENB_HV nr_ls
xlskick VDDA VSSA VDDD KICK KICK_HV KICKB_HV nr_ls
xlsboost VDDA VSSA VDDD BOOST BOOST_HV BOOSTB_HV nr_ls
xcore VDDA VSSA EN_HV ENB_HV NG PG PC VBG IBUF nr_core
xstart VDDA VSSA ENB_HV KICK_HV KICKB_HV NG PG PC nr_startup
xbuf VDDA VSSA VBG INN FB VREF IBUF EN_HV ENB_HV BOOST_HV nr_buffer
.ends nr_analog
