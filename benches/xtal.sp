MARXO crystal and loads alone, ringing down
.include fixture.inc

Xload xg xs bench_loads
Xarm xg bench_motional im0=0.5m
* DC paths for the operating point, far above the loss that would move the frequency
Rxg xg 0 100meg
Rxs xs 0 100meg

* Same integration as osc: trap, at most 0.1 ns (T/737)
.options method=trap
.tran 0.1n 20u 0 0.1n
.control
run
wrdata xtal.txt v(xg)
.endc
.end
