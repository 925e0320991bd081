MARXO crystal and loads alone, ringing down
.include fixture.inc

Xload xg xs bench_loads
Xarm xg bench_motional im0=0.5m
* DC paths for the operating point, far above the loss that would move the frequency
Rxg xg 0 100meg
Rxs xs 0 100meg

* Same integration as osc: trap, at most 0.2 ns (T/369)
.options method=trap
.tran 0.2n 20u 0 0.2n
.control
run
wrdata xtal.txt v(xg)
.endc
.end
