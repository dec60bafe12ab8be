* offset_cm staircase, typed out by scripts/offset_staircase.py; do not edit
* level 0 until 3 us, then 85 steps of {step}, 0.5 us each with 20 ns edges
vsrc src 0 pwl(
+ 0 0.1 3u 0.1
+ 3.02u {0.1+1*step} 3.50u {0.1+1*step}
+ 3.52u {0.1+2*step} 4.00u {0.1+2*step}
+ 4.02u {0.1+3*step} 4.50u {0.1+3*step}
+ 4.52u {0.1+4*step} 5.00u {0.1+4*step}
+ 5.02u {0.1+5*step} 5.50u {0.1+5*step}
+ 5.52u {0.1+6*step} 6.00u {0.1+6*step}
+ 6.02u {0.1+7*step} 6.50u {0.1+7*step}
+ 6.52u {0.1+8*step} 7.00u {0.1+8*step}
+ 7.02u {0.1+9*step} 7.50u {0.1+9*step}
+ 7.52u {0.1+10*step} 8.00u {0.1+10*step}
+ 8.02u {0.1+11*step} 8.50u {0.1+11*step}
+ 8.52u {0.1+12*step} 9.00u {0.1+12*step}
+ 9.02u {0.1+13*step} 9.50u {0.1+13*step}
+ 9.52u {0.1+14*step} 10.00u {0.1+14*step}
+ 10.02u {0.1+15*step} 10.50u {0.1+15*step}
+ 10.52u {0.1+16*step} 11.00u {0.1+16*step}
+ 11.02u {0.1+17*step} 11.50u {0.1+17*step}
+ 11.52u {0.1+18*step} 12.00u {0.1+18*step}
+ 12.02u {0.1+19*step} 12.50u {0.1+19*step}
+ 12.52u {0.1+20*step} 13.00u {0.1+20*step}
+ 13.02u {0.1+21*step} 13.50u {0.1+21*step}
+ 13.52u {0.1+22*step} 14.00u {0.1+22*step}
+ 14.02u {0.1+23*step} 14.50u {0.1+23*step}
+ 14.52u {0.1+24*step} 15.00u {0.1+24*step}
+ 15.02u {0.1+25*step} 15.50u {0.1+25*step}
+ 15.52u {0.1+26*step} 16.00u {0.1+26*step}
+ 16.02u {0.1+27*step} 16.50u {0.1+27*step}
+ 16.52u {0.1+28*step} 17.00u {0.1+28*step}
+ 17.02u {0.1+29*step} 17.50u {0.1+29*step}
+ 17.52u {0.1+30*step} 18.00u {0.1+30*step}
+ 18.02u {0.1+31*step} 18.50u {0.1+31*step}
+ 18.52u {0.1+32*step} 19.00u {0.1+32*step}
+ 19.02u {0.1+33*step} 19.50u {0.1+33*step}
+ 19.52u {0.1+34*step} 20.00u {0.1+34*step}
+ 20.02u {0.1+35*step} 20.50u {0.1+35*step}
+ 20.52u {0.1+36*step} 21.00u {0.1+36*step}
+ 21.02u {0.1+37*step} 21.50u {0.1+37*step}
+ 21.52u {0.1+38*step} 22.00u {0.1+38*step}
+ 22.02u {0.1+39*step} 22.50u {0.1+39*step}
+ 22.52u {0.1+40*step} 23.00u {0.1+40*step}
+ 23.02u {0.1+41*step} 23.50u {0.1+41*step}
+ 23.52u {0.1+42*step} 24.00u {0.1+42*step}
+ 24.02u {0.1+43*step} 24.50u {0.1+43*step}
+ 24.52u {0.1+44*step} 25.00u {0.1+44*step}
+ 25.02u {0.1+45*step} 25.50u {0.1+45*step}
+ 25.52u {0.1+46*step} 26.00u {0.1+46*step}
+ 26.02u {0.1+47*step} 26.50u {0.1+47*step}
+ 26.52u {0.1+48*step} 27.00u {0.1+48*step}
+ 27.02u {0.1+49*step} 27.50u {0.1+49*step}
+ 27.52u {0.1+50*step} 28.00u {0.1+50*step}
+ 28.02u {0.1+51*step} 28.50u {0.1+51*step}
+ 28.52u {0.1+52*step} 29.00u {0.1+52*step}
+ 29.02u {0.1+53*step} 29.50u {0.1+53*step}
+ 29.52u {0.1+54*step} 30.00u {0.1+54*step}
+ 30.02u {0.1+55*step} 30.50u {0.1+55*step}
+ 30.52u {0.1+56*step} 31.00u {0.1+56*step}
+ 31.02u {0.1+57*step} 31.50u {0.1+57*step}
+ 31.52u {0.1+58*step} 32.00u {0.1+58*step}
+ 32.02u {0.1+59*step} 32.50u {0.1+59*step}
+ 32.52u {0.1+60*step} 33.00u {0.1+60*step}
+ 33.02u {0.1+61*step} 33.50u {0.1+61*step}
+ 33.52u {0.1+62*step} 34.00u {0.1+62*step}
+ 34.02u {0.1+63*step} 34.50u {0.1+63*step}
+ 34.52u {0.1+64*step} 35.00u {0.1+64*step}
+ 35.02u {0.1+65*step} 35.50u {0.1+65*step}
+ 35.52u {0.1+66*step} 36.00u {0.1+66*step}
+ 36.02u {0.1+67*step} 36.50u {0.1+67*step}
+ 36.52u {0.1+68*step} 37.00u {0.1+68*step}
+ 37.02u {0.1+69*step} 37.50u {0.1+69*step}
+ 37.52u {0.1+70*step} 38.00u {0.1+70*step}
+ 38.02u {0.1+71*step} 38.50u {0.1+71*step}
+ 38.52u {0.1+72*step} 39.00u {0.1+72*step}
+ 39.02u {0.1+73*step} 39.50u {0.1+73*step}
+ 39.52u {0.1+74*step} 40.00u {0.1+74*step}
+ 40.02u {0.1+75*step} 40.50u {0.1+75*step}
+ 40.52u {0.1+76*step} 41.00u {0.1+76*step}
+ 41.02u {0.1+77*step} 41.50u {0.1+77*step}
+ 41.52u {0.1+78*step} 42.00u {0.1+78*step}
+ 42.02u {0.1+79*step} 42.50u {0.1+79*step}
+ 42.52u {0.1+80*step} 43.00u {0.1+80*step}
+ 43.02u {0.1+81*step} 43.50u {0.1+81*step}
+ 43.52u {0.1+82*step} 44.00u {0.1+82*step}
+ 44.02u {0.1+83*step} 44.50u {0.1+83*step}
+ 44.52u {0.1+84*step} 45.00u {0.1+84*step}
+ 45.02u {0.1+85*step} 45.50u {0.1+85*step}
+ )
