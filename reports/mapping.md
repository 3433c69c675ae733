Made by `python -m warmvt mapping` at commit 53b289847d39.

# Yosys mapping

The design mapping.v (three inverters and an inverted clock with two loads) is mapped by Yosys onto each library under build/lib/ci with `abc -liberty` after `synth -flatten -noabc`. A library passes when Yosys writes no warning and every cell of the mapped netlist is one of the library's.

| library | result |
|---|---|
| tt_025C_1v80.lib | FAIL: yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). |
| nearvt.lib | FAIL: yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). |
| subvt.lib | FAIL: yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). |
| coldstart.lib | FAIL: yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). |
| hotidle.lib | FAIL: yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). |

## Other abc variants

Each variant replaces the abc line of the same script and is judged by the same rule. The constraint file names buf_1 as the driving cell and a load of 10 fF. An outcome shared by every library is given once.

| variant | outcome |
|---|---|
| `abc -liberty` | yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").; the netlist maps to 4 sky130_fd_sc_hd__clkinv_8 |
| `abc -liberty -D 10000` | yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").; the netlist maps to 4 sky130_fd_sc_hd__clkinv_8 |
| `abc -liberty -constr FILE` | yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").; the netlist maps to 4 sky130_fd_sc_hd__buf_1, 4 sky130_fd_sc_hd__clkinv_8 |
| `abc -liberty -script +strash;map` | tt_025C_1v80, nearvt, hotidle: yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.; the netlist maps to 4 sky130_fd_sc_hd__clkinv_8; subvt, coldstart: Yosys stops: ERROR: ABC script did not complete successfully |
| `abc -liberty -script +strash;dch,-f;map` | tt_025C_1v80, nearvt, hotidle: yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate. / ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.; the netlist maps to 4 sky130_fd_sc_hd__clkinv_8; subvt, coldstart: Yosys stops: ERROR: ABC script did not complete successfully |
| `abc -liberty -script +strash;&get,-n;&nf;&put` | yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.; the netlist maps to 4 sky130_fd_sc_hd__clkinv_8 |
| `abc -liberty -script +strash;amap` | yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.; the netlist maps to 4 sky130_fd_sc_hd__clkinv_8 |
| `abc -fast -liberty` | Yosys stops: ERROR: Command syntax error: Unknown option or option in arguments. |
| `abc_new -liberty` | tt_025C_1v80, nearvt, subvt, coldstart: Yosys stops: ERROR: Module 'sky130_fd_sc_hd__ebufn_4' with (* abc9_box *) has no timing (and thus no connectivity) information.; hotidle: Yosys stops: ERROR: Module 'sky130_fd_sc_hd__nand3_2' with (* abc9_box *) has no timing (and thus no connectivity) information. |
| `abc9 -liberty` | Yosys stops: ERROR: Command syntax error: Unknown option or option in arguments. |

No variant maps every library with no warning.
