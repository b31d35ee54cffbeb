* bidex sequential leakage per state: ${cell}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=500 itl6=200

* Each state has its own copy of the cell and its own supply, because a stored value is chosen by .nodeset and
* a floating stack node left by a transient leaks away over microseconds.
vss VSS 0 0
${copies}
${nodesets}

.control
set numdgt=12
op
${prints}
.endc
.end
