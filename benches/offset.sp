* becsar offset: binary search of the decision threshold at vcm 0.6 V, 0.1 V and the floor
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/cmp_fixture.inc
.include $ROOT/benches/offset_searches.inc
.end
