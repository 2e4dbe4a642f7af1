.subckt test_mux route1 route2 route3 route4 route5 route6 route7 inp inn sump sumn fbmidp fbmidn
+ outp outn tfh tfl tsh tsl vss

* ROUTE 1, R_in of the p half
xf1h sump route1 tfh vss sg13_hv_nmos w=1u l=1u ; force, L = 1 um keeps off leakage near 15 pA at 125 C
xf1l inp route1 tfl vss sg13_hv_nmos w=1u l=1u ; force
xs1h sump route1 tsh vss sg13_hv_nmos w=0.5u l=1u ; sense, no current, minimum load on sump
xs1l inp route1 tsl vss sg13_hv_nmos w=0.5u l=1u ; sense

* ROUTE 2, R_in of the n half
xf2h sumn route2 tfh vss sg13_hv_nmos w=1u l=1u ; force
xf2l inn route2 tfl vss sg13_hv_nmos w=1u l=1u ; force
xs2h sumn route2 tsh vss sg13_hv_nmos w=0.5u l=1u ; sense
xs2l inn route2 tsl vss sg13_hv_nmos w=0.5u l=1u ; sense

* ROUTE 3, R_F1 of the p half
xf3h fbmidp route3 tfh vss sg13_hv_nmos w=1u l=1u ; force
xf3l sump route3 tfl vss sg13_hv_nmos w=1u l=1u ; force
xs3h fbmidp route3 tsh vss sg13_hv_nmos w=0.5u l=1u ; sense
xs3l sump route3 tsl vss sg13_hv_nmos w=0.5u l=1u ; sense

* ROUTE 4, R_F1 of the n half
xf4h fbmidn route4 tfh vss sg13_hv_nmos w=1u l=1u ; force
xf4l sumn route4 tfl vss sg13_hv_nmos w=1u l=1u ; force
xs4h fbmidn route4 tsh vss sg13_hv_nmos w=0.5u l=1u ; sense
xs4l sumn route4 tsl vss sg13_hv_nmos w=0.5u l=1u ; sense

* ROUTE 5, output offset
xs5h outp route5 tsh vss sg13_hv_nmos w=0.5u l=1u ; sense
xs5l outn route5 tsl vss sg13_hv_nmos w=0.5u l=1u ; sense

* ROUTE 6, R_F2 of the p half
xf6h outp route6 tfh vss sg13_hv_nmos w=1u l=1u ; force
xf6l fbmidp route6 tfl vss sg13_hv_nmos w=1u l=1u ; force
xs6h outp route6 tsh vss sg13_hv_nmos w=0.5u l=1u ; sense
xs6l fbmidp route6 tsl vss sg13_hv_nmos w=0.5u l=1u ; sense

* ROUTE 7, R_F2 of the n half
xf7h outn route7 tfh vss sg13_hv_nmos w=1u l=1u ; force
xf7l fbmidn route7 tfl vss sg13_hv_nmos w=1u l=1u ; force
xs7h outn route7 tsh vss sg13_hv_nmos w=0.5u l=1u ; sense
xs7l fbmidn route7 tsl vss sg13_hv_nmos w=0.5u l=1u ; sense

* WIRE LOADS
xw1 inp vss cparasitic c=30f ; 200 um of Metal2 from the array
xw2 inn vss cparasitic c=30f
xw3 sump vss cparasitic c=30f
xw4 sumn vss cparasitic c=30f
xw5 outp vss cparasitic c=30f
xw6 outn vss cparasitic c=30f
xw7 fbmidp vss cparasitic c=30f
xw8 fbmidn vss cparasitic c=30f
xw9 tfh vss cparasitic c=50f ; tester bus across the mux
xw10 tfl vss cparasitic c=50f
xw11 tsh vss cparasitic c=50f
xw12 tsl vss cparasitic c=50f
xw13 route1 vss cparasitic c=20f ; from the level shifters
xw14 route2 vss cparasitic c=20f
xw15 route3 vss cparasitic c=20f
xw16 route4 vss cparasitic c=20f
xw17 route5 vss cparasitic c=20f
xw18 route6 vss cparasitic c=20f
xw19 route7 vss cparasitic c=20f

.ends test_mux
