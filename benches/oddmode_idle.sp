pa60 odd mode: opposite kicks into the two bases, idle only, for the mismatch samples
.include $ROOT/benches/oddmode_kick.spice

.control
save xpa.xcore.coll_a xpa.xcore.coll_b
tran 0.23148148p 2.15n 0 0.23148148p
linearize xpa.xcore.coll_a xpa.xcore.coll_b
wrdata odd_idle.txt xpa.xcore.coll_a xpa.xcore.coll_b
.endc
.end
