# The release run's stop in bidex qa at fast, sg13g2_a22oi_1 with pins A1 A2 B1 B2. net1 lies between the B1
# and B2 NMOS, net3 between the PMOS pair gated by A1 and A2 and the pair gated by B1 and B2.

cell = "sg13g2_a22oi_1"
corner = "fast"
defect = "short net1-net3"
resistance = 1000.0
static_class = "never wrong"

pattern = "0110"
dc_voltage = 0.695
dc_tolerance = 0.005
threshold = 0.66

# Runs that end at 0110 with a rising Y, and the screening point at which both must be open
open_arcs = ["A1_when_A2.B1.nB2", "B2_when_nA1.A2.B1"]
open_edge = "rise"
open_point = [1.263, 0.18]
open_level = [0.35, 0.66]
finding = "delay defect, not crossed"

reason = """
At 0110 the B1 NMOS holds net1 at VSS, and the short pulls net3 down against the A1 PMOS, which alone feeds
net3 from VDD. Y follows net3 through the B2 PMOS, so it settles at the divider's level, 0.695 V at fast, just
above the 0.66 V threshold and inside the marginal band. The static row is therefore correct and the defect
is timed. Only the runs that end at 0110 with Y rising meet the divider: A1 falling with A2 B1 B2 at 110, and
B2 falling with A1 A2 B1 at 011. Y then climbs through the weak divider toward 0.695 V, so the last 35 mV take
a time that grows with the load, and at the heavy screening point (1.263 ns, 0.18 pF) it has not crossed 0.66 V
within four times the good cell's 98 % time. Such a run is reported as not crossed, with its level somewhere
above half of 0.695 V and below the threshold, and it makes the defect a delay defect past any margin. No
other run ends at 0110, so no other run is open.
"""
