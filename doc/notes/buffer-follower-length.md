# Buffer follower at minimum length

The first buffer used PMOS followers of 280u/0.13u. At 0.13u the follower's own gds was 0.31 mS, which held the gain into the pin load at 0.935 at DC and 0.931 at 100 MHz at fast_hot, against the 0.93 budget.

Fix: 280u/0.15u. The gds fell to about 0.2 mS and the gain rose to 0.942 or more at every corner, with gm still at 5.9 mS or more. These figures come from the buffer's own .ac bench with an ideal drive at A and B (schematic, all five corners).
