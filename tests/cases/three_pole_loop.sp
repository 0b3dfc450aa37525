three-pole loop under Tian's probe

* the test writes plant_probed.spice, the plant with the bench's probes inserted, into the run folder
.include plant_probed.spice

Xdut plant

.control
set num_threads=1
save v(xdut.loop_gate) i(v.xdut.vloop_gate) v(xdut.loop_load) i(v.xdut.vloop_load)

alter @v.xdut.vloop_gate[acmag] = 1
ac dec 50 100 100e6
write loop_gate_voltage.raw v(xdut.loop_gate) i(v.xdut.vloop_gate)
alter @v.xdut.vloop_gate[acmag] = 0
alter @i.xdut.iloop_gate[acmag] = 1
ac dec 50 100 100e6
write loop_gate_current.raw v(xdut.loop_gate) i(v.xdut.vloop_gate)
alter @i.xdut.iloop_gate[acmag] = 0

alter @v.xdut.vloop_load[acmag] = 1
ac dec 50 100 100e6
write loop_load_voltage.raw v(xdut.loop_load) i(v.xdut.vloop_load)
alter @v.xdut.vloop_load[acmag] = 0
alter @i.xdut.iloop_load[acmag] = 1
ac dec 50 100 100e6
write loop_load_current.raw v(xdut.loop_load) i(v.xdut.vloop_load)
.endc

.end
