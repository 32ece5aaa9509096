# Flow bench: the router's count refused after the antenna repair's second pass

**Seen.** The flow bench on the logic with the warm wake's calibration (by-hand run flowA of 2026-12-22)
ended "flow bench failed: route log: a violation count after 'Complete detail routing'", with every other
figure printed (setup / hold slack, cells, HOLD power, the routed netlist's 32 cases) but no
route_violations.

**Cause.** The detailed router finished with 0 violations, then the flow's antenna repair found one
antenna violation, inserted one diode and ran the detailed router again: a second pass ("Start detail
routing", its counts, "Complete detail routing"; 4 then 0 violations). The bench's reader took any count
after the first "Complete detail routing" for a garbled log. The design's larger netlist (1,990 cells)
gave the first antenna violation of this logic's flow runs.

**Fix.** benches/flow.py's route_violations reads the last pass: a new "Start detail routing" after a
completed pass starts the count again, and the last pass must complete; a count after a completion with no
new start still fails. Tests: tests/test_flow.py (tests/cases/flow_route_antenna_pass.log: the second
pass's 0, a second pass ending with 3 counts 3, an unfinished second pass fails). flowA's own log reads
0, matching its empty DRC report; the rerun flowB gives the bench's whole output.
