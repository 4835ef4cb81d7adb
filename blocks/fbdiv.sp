.subckt fbdiv vddl vdd vss ckp ckn fb
Xpre vddl vss ckp ckn by4 prediv
Xdiv2 vddl vss by4 by8 div2
Xdiv3 vddl vss by8 by24 div3
Xshift vddl vdd vss by24 fb lvlsh
.ends
