# Quadrant bench drove the wrong signs

The first quadrant deck chose each sign pair with string tests on the loop variable, and then with signs stored by `compose ... values 0 1 1 -1 -1`. Both went wrong: ngspice read names such as `-1_1` as numbers, and it read `1 -1 -1` as one subtraction, so the vector had three entries. The bench reported three correct quadrants at tt, with the (-1, 1) pair driven as (-1, -1).

Fix: the loop runs over plain names, and the signs are stored plus one (`values 1 2 2 0 0`) and shifted back before alterparam. The shifts are now +10.4, -10.4, -10.4 and +10.4 mV for (+,+), (+,-), (-,+) and (-,-), and the count is 4.
