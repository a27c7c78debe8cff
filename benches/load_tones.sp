* Test tones of the load benches, included by benches/load.sp and benches/core_load.sp

* 5 uA a side at each of sixteen tones on the 4 MHz grid of the 250 ns window,
* 4 to 64 MHz, with Schroeder phases to keep the crest low, from 0 into test_p
* and from test_n into 0
itone_p1 0 test_p dc 0 sin(0 5u 4e6 0 0 0)
itone_p2 0 test_p dc 0 sin(0 5u 8e6 0 0 -22.5)
itone_p3 0 test_p dc 0 sin(0 5u 12e6 0 0 -67.5)
itone_p4 0 test_p dc 0 sin(0 5u 16e6 0 0 -135)
itone_p5 0 test_p dc 0 sin(0 5u 20e6 0 0 -225)
itone_p6 0 test_p dc 0 sin(0 5u 24e6 0 0 -337.5)
itone_p7 0 test_p dc 0 sin(0 5u 28e6 0 0 -472.5)
itone_p8 0 test_p dc 0 sin(0 5u 32e6 0 0 -630)
itone_p9 0 test_p dc 0 sin(0 5u 36e6 0 0 -810)
itone_p10 0 test_p dc 0 sin(0 5u 40e6 0 0 -1012.5)
itone_p11 0 test_p dc 0 sin(0 5u 44e6 0 0 -1237.5)
itone_p12 0 test_p dc 0 sin(0 5u 48e6 0 0 -1485)
itone_p13 0 test_p dc 0 sin(0 5u 52e6 0 0 -1755)
itone_p14 0 test_p dc 0 sin(0 5u 56e6 0 0 -2047.5)
itone_p15 0 test_p dc 0 sin(0 5u 60e6 0 0 -2362.5)
itone_p16 0 test_p dc 0 sin(0 5u 64e6 0 0 -2700)
itone_n1 test_n 0 dc 0 sin(0 5u 4e6 0 0 0)
itone_n2 test_n 0 dc 0 sin(0 5u 8e6 0 0 -22.5)
itone_n3 test_n 0 dc 0 sin(0 5u 12e6 0 0 -67.5)
itone_n4 test_n 0 dc 0 sin(0 5u 16e6 0 0 -135)
itone_n5 test_n 0 dc 0 sin(0 5u 20e6 0 0 -225)
itone_n6 test_n 0 dc 0 sin(0 5u 24e6 0 0 -337.5)
itone_n7 test_n 0 dc 0 sin(0 5u 28e6 0 0 -472.5)
itone_n8 test_n 0 dc 0 sin(0 5u 32e6 0 0 -630)
itone_n9 test_n 0 dc 0 sin(0 5u 36e6 0 0 -810)
itone_n10 test_n 0 dc 0 sin(0 5u 40e6 0 0 -1012.5)
itone_n11 test_n 0 dc 0 sin(0 5u 44e6 0 0 -1237.5)
itone_n12 test_n 0 dc 0 sin(0 5u 48e6 0 0 -1485)
itone_n13 test_n 0 dc 0 sin(0 5u 52e6 0 0 -1755)
itone_n14 test_n 0 dc 0 sin(0 5u 56e6 0 0 -2047.5)
itone_n15 test_n 0 dc 0 sin(0 5u 60e6 0 0 -2362.5)
itone_n16 test_n 0 dc 0 sin(0 5u 64e6 0 0 -2700)
