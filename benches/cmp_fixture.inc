.include $ROOT/benches/cmp_network.inc
.include $ROOT/benches/cmp_dut.inc
