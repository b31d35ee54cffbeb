# A defect of sg13g2_dfrbp_1 whose row over sequences no pin stuck-at fault covers, worked out from the
# cell's transistors before the matrix was run. Sequences are written start/D RESET_B.

cell = "sg13g2_dfrbp_1"
defect = "open MP1"
resistances = [1000.0, 10000.0]
row = ["1/01:Q", "1/01:Q_N"]
stuck_at_class = "uncovered"
class = "transition covered"
covering = ["D/slow-to-fall"]

reason = """
MP1 is the PMOS of the input NAND that pulls Db to VDD when D is low. With it open and RESET_B high,
D = 0 leaves Db with no path to a rail (MN0 is off, MP0 is off), so Db and the master node net6 behind
the open transmission gate keep the charge of the frame before. Loading 1 drives Db low through MN0 and
MN1, so in sequence 1/01 Db stays low when D falls, the master holds net4 high and the clock edge
captures 1: Q reads 1 and Q_N reads 0 where the cell gives 0 and 1. Loading 0 leaves Db high from the
clear, so 0/01 captures the right 0. A clear drives Db high through MP0, and D = 1 drives it low, so no
other sequence reads wrong. Every pin stuck-at row holds both starting states of each sequence it
contains, so none lies inside this row, and no stuck-at fault covers the open at either resistance.

With pin transition faults, D slow to fall keeps D at 1 through the cycle in which it falls. In the frame
program D falls only in sequence 1/01, from the loaded 1 to 0, and the clock edge of that cycle then
captures 1 again, so the fault's row is {1/01:Q, 1/01:Q_N}, the open's row itself. No stuck-at fault
covers the row, a transition fault does, and the class is transition covered at both resistances: an
ordinary transition test of D finds the open.
"""
