* MARXO, the IP: the analog macro and the routed logic on the macro's switched supply
.subckt marxo XG XS IBIAS EN CLK CLKOK VDD VSS
Xanalog XG XS IBIAS EN clkraw enl vddl CLK CLKOK VDD VSS marxo_ana
Xlogic enl clkraw CLK CLKOK vddl VSS marxo_ctl
.ends marxo
