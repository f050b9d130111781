* Offset trim stand-in with a drifting offset
.param unit=0.5m ofs0=-7.3m ofs_t=0.01m ofs_v=5m

* Supply and trim code
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Ren en 0 1meg
Vtrim0 t0 0 dc 0
Vtrim1 t1 0 dc 0
Vtrim2 t2 0 dc 0
Vtrim3 t3 0 dc 0
Vtrim4 t4 0 dc 0
Vtrim5 t5 0 dc {vdd}

* Temperature sense, 1 V at 27 C and 10 mV/K
Itemp 0 nt dc 1m
Rtemp nt 0 1k tc1=0.01

* DAC of 2*unit per code and an offset that drifts with supply and temperature
Bdac dac 0 v = unit*(2*(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))/v(vdd) - 63)
Bofs ofs 0 v = ofs0 + ofs_t*100*(v(nt)-1) + ofs_v*(v(vdd)-1.2)
Rdac dac 0 1k
Rofs ofs 0 1k

* LO feedthrough that whole periods average out
Vlo lo 0 sin(0 20m 2.44e9)
Bifp ifp 0 v = 0.6 + 0.5*(v(dac)+v(ofs)) + v(lo)
Bifn ifn 0 v = 0.6 - 0.5*(v(dac)+v(ofs)) + 0.5*v(lo)
Xload ifp ifn test_load

.control
tran 5p 12n
.endc
.end
