# A feedback open of sg13g2_dfrbp_1 held in each starting state and clock phase, worked out from the cell's
# transistors before its hold was run. Holds are written start/CLK=level.

cell = "sg13g2_dfrbp_1"
defect = "open MP11"
resistances = [1000.0, 10000.0]
retention = 10e-6
row = []
lost = []
class = "never wrong"

reason = """
MP11, gated by clkpos, is the lower PMOS of the slave's feedback pull-up: VDD, MP10 gated by net2, MP11,
then net5, which Q follows through net1. With CLK low the slave's transmission gate MN9 and MP9 is off and
the feedback holds net5, so a stored 1 rests on that pull-up alone, while a stored 0 rests on MN11 and MN10
and does not need MP11. The open is modelled as a 1 GOhm resistor in the drain of MP11, so the pull-up still
passes about a nanoampere into net5 when it droops, while the path that would pull net5 down, MN11 and MN10
in series with net2 low, is off and leaks picoamperes. A stored 1 therefore stays within millivolts of VDD
for as long as it is held, and the 1 GOhm with the few femtofarads on net5 settles it again within
microseconds of any disturbance. With CLK high the master drives net5 through the open transmission gate,
so the feedback is not needed at all. Over the frames the open is never wrong, because 1 ns leaves no time
for a droop, and held for the default 10 us in any starting state and phase it never reads wrong either:
its class is never wrong at both resistances.
"""
