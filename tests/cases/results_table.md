<!-- a results table as signoff sim wrote it for the read testbench at ss, kept as a test case -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock edge to data out, at every corner and both ends of temperature | at most 4 | 3.817 | ns | ss_1v08_m40C temp=125 | 3.3755 | 3.817 | met on the schematic |
| Latch-node differential at sense enable, slow corner | at least 100 | 117.78 | mV | ss_1v08_m40C | 117.78 | 117.78 | met on the schematic |
| Read access of at most 3 ns at the worst corner | at most 3 | 3.817 | ns | ss_1v08_m40C temp=125 | 3.3755 | 3.817 | missed on the schematic (stretch) |
