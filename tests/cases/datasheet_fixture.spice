* datasheet test fixture
xvco vdd 0 tank_p tank_n vtune bank0 bank1 bank2 settle itail igate iamp vco
xdiv vdd 0 tank_p tank_n i_p i_n
+ q_p q_n bias div2
