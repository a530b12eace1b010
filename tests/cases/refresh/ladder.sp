refresh resistor of 10 MOhm with 350 fF to ground, as a 50-section ladder and as a lumped model

* ladder: the node drives one end, the other end is the sensing node held at AC ground
Vl nl 0 0 ac 1
Rl1 nl l1 200000
Cl1 l1 0 7e-15
Rl2 l1 l2 200000
Cl2 l2 0 7e-15
Rl3 l2 l3 200000
Cl3 l3 0 7e-15
Rl4 l3 l4 200000
Cl4 l4 0 7e-15
Rl5 l4 l5 200000
Cl5 l5 0 7e-15
Rl6 l5 l6 200000
Cl6 l6 0 7e-15
Rl7 l6 l7 200000
Cl7 l7 0 7e-15
Rl8 l7 l8 200000
Cl8 l8 0 7e-15
Rl9 l8 l9 200000
Cl9 l9 0 7e-15
Rl10 l9 l10 200000
Cl10 l10 0 7e-15
Rl11 l10 l11 200000
Cl11 l11 0 7e-15
Rl12 l11 l12 200000
Cl12 l12 0 7e-15
Rl13 l12 l13 200000
Cl13 l13 0 7e-15
Rl14 l13 l14 200000
Cl14 l14 0 7e-15
Rl15 l14 l15 200000
Cl15 l15 0 7e-15
Rl16 l15 l16 200000
Cl16 l16 0 7e-15
Rl17 l16 l17 200000
Cl17 l17 0 7e-15
Rl18 l17 l18 200000
Cl18 l18 0 7e-15
Rl19 l18 l19 200000
Cl19 l19 0 7e-15
Rl20 l19 l20 200000
Cl20 l20 0 7e-15
Rl21 l20 l21 200000
Cl21 l21 0 7e-15
Rl22 l21 l22 200000
Cl22 l22 0 7e-15
Rl23 l22 l23 200000
Cl23 l23 0 7e-15
Rl24 l23 l24 200000
Cl24 l24 0 7e-15
Rl25 l24 l25 200000
Cl25 l25 0 7e-15
Rl26 l25 l26 200000
Cl26 l26 0 7e-15
Rl27 l26 l27 200000
Cl27 l27 0 7e-15
Rl28 l27 l28 200000
Cl28 l28 0 7e-15
Rl29 l28 l29 200000
Cl29 l29 0 7e-15
Rl30 l29 l30 200000
Cl30 l30 0 7e-15
Rl31 l30 l31 200000
Cl31 l31 0 7e-15
Rl32 l31 l32 200000
Cl32 l32 0 7e-15
Rl33 l32 l33 200000
Cl33 l33 0 7e-15
Rl34 l33 l34 200000
Cl34 l34 0 7e-15
Rl35 l34 l35 200000
Cl35 l35 0 7e-15
Rl36 l35 l36 200000
Cl36 l36 0 7e-15
Rl37 l36 l37 200000
Cl37 l37 0 7e-15
Rl38 l37 l38 200000
Cl38 l38 0 7e-15
Rl39 l38 l39 200000
Cl39 l39 0 7e-15
Rl40 l39 l40 200000
Cl40 l40 0 7e-15
Rl41 l40 l41 200000
Cl41 l41 0 7e-15
Rl42 l41 l42 200000
Cl42 l42 0 7e-15
Rl43 l42 l43 200000
Cl43 l43 0 7e-15
Rl44 l43 l44 200000
Cl44 l44 0 7e-15
Rl45 l44 l45 200000
Cl45 l45 0 7e-15
Rl46 l45 l46 200000
Cl46 l46 0 7e-15
Rl47 l46 l47 200000
Cl47 l47 0 7e-15
Rl48 l47 l48 200000
Cl48 l48 0 7e-15
Rl49 l48 l49 200000
Cl49 l49 0 7e-15
Rl50 l49 0 200000

* lumped: half the capacitance at each end, as the kits' resistor models place it
Vm nm 0 0 ac 1
Cm1 nm 0 1.75e-13
Rm nm 0 1e+07

.control
let re_ladder = -1e9
let re_lumped = -1e9
ac lin 1 10meg 10meg
let re_ladder = -1e6*real(i(Vl))
let re_lumped = -1e6*real(i(Vm))
echo "re_ladder_us = $&re_ladder"
echo "re_lumped_us = $&re_lumped"
.endc
.end
