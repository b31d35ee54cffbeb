# The NAND2 exercise of the plan's pattern-pair section for sg13g2_nand2_1, bits A B. MP0 is the PMOS gated
# by A in the kit CDL.

cell = "sg13g2_nand2_1"
defect = "open MP0"
resistances = [1000.0, 10000.0]
pair_row = [["11", "01"]]
pair_class = "pair target"
fault = "A/slow-to-fall"
fault_pairs = [["10", "01"], ["11", "01"]]

reason = """
With MP0 open, Y floats at 01, where only the PMOS gated by A should pull it up. Only 11 drives Y to 0
beforehand, so the pair row is {(11, 01)}. The slow-to-fall fault of A holds A at 1 through p2 and changes
the output at 01, from either 10 or 11, so its pair set is {(10, 01), (11, 01)}. That set does not lie inside
the row, because (10, 01) leaves Y at 1 through the PMOS gated by B, and the open is a pair target.
"""
