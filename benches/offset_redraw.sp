* becsar offset_redraw: the offset searches with the comparator ahead of the fixture's devices
* The comparator is instanced before the fixture's switches and hold capacitors, so each seed
* draws another set of mismatch samples than the offset bench does.
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/cmp_dut.inc
.include $ROOT/benches/cmp_network.inc
.include $ROOT/benches/offset_searches.inc
.end
