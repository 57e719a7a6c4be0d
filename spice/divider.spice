* Divider chain
.subckt divider vddd vss ib inp inn p3 p2 p1 p0 fdiv

* Cells, fastest first
xcell0 vddd vss ib inp inn mod1 p0 mod0 clk1 div_cml23
xcell1 vddd vss clk1 mod2 p1 mod1 clk2 div_tspc23
xcell2 vddd vss clk2 mod3 p2 mod2 clk3 div_tspc23
xcell3 vddd vss clk3 vddd p3 mod3 fdiv div_tspc23

* Wires between cells
cw_clk1 clk1 vss 3f
cw_clk2 clk2 vss 2f
cw_clk3 clk3 vss 2f
cw_mod1 mod1 vss 2f
cw_mod2 mod2 vss 2f
cw_mod3 mod3 vss 2f
cw_fdiv fdiv vss 4f
.ends divider
