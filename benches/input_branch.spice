* input switch on its bootstrapped gate, eight gates per bootstrap
.subckt inbranch lvl ph1 ph1b test dvdd vss
xboot lvl g ph1 ph1b test dvdd vss bootstrap
xsw0 bp lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
itest 0 bp {itest}
xsw1 bp1 lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
xsw2 bp2 lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
xsw3 bp3 lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
xsw4 bp4 lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
xsw5 bp5 lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
xsw6 bp6 lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
xsw7 bp7 lvl g lvl lvl lvl vss dvdd vss dvdd vss dvdd dvdd vss unit_switch
.ends
