# Planted faults (tests/faults/, planted by tests/run_faults.py)

8 faults, a subset (--only); not caught: 0.

| fault | damages | check | verdict | control | s |
|---|---|---|---|---|---|
| [cp_l_past_tol](../tests/faults/cp_l_past_tol.patch) | lo8_cp XMPBI (pmos ng=1 m=1) L 1 um -> 1.005 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 1 um | `lvs lo8_cp`: LVS mismatch (3 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'cdl': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'gds_labels': ['DN', 'DNB', 'IBN', 'OUT', 'UP', 'UPB', 'VDD', 'VSS'], 'problems': []}) | caught | passes: LVS MATCH (0 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'cdl': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'gds_labels': ['DN', 'DNB', 'IBN', 'OUT', 'UP', 'UPB', 'VDD', 'VSS'], 'problems': []}) | 10 |
| [cp_pin_labels_swapped](../tests/faults/cp_pin_labels_swapped.py) | the texts of two pin labels swapped in the top cell lo8_cp of a copy of the built GDS (UP <-> DN, on their label layer x/25; every shape stays where it is): the steering dummy's switch input is labelled DN and the down switch's input UP | `lvs lo8_cp`: LVS mismatch (4 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'cdl': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'gds_labels': ['DN', 'DNB', 'IBN', 'OUT', 'UP', 'UPB', 'VDD', 'VSS'], 'problems': []}) | caught | - | 5 |
| [cp_ports_swapped](../tests/faults/cp_ports_swapped.patch) | the .subckt line of lo8_cp with ports 5 and 6 swapped (UP DN -> DN UP): a parent placing the pump by position drives the down switch with UP and the current-steering dummy with DN; devices and their connections inside the pump are unchanged | `lvs lo8_cp`: LVS mismatch (1 mismatching items; pin order: {'ok': False, 'declared': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'cdl': ['VDD', 'VSS', 'IBN', 'UPB', 'DN', 'UP', 'DNB', 'OUT'], 'gds_labels': ['DN', 'DNB', 'IBN', 'OUT', 'UP', 'UPB', 'VDD', 'VSS'], 'problems': ["pin order: .SUBCKT lo8_cp ports ['VDD', 'VSS', 'IBN', 'UPB', 'DN', 'UP', 'DNB', 'OUT'] differ from the declared order ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT']: out of order at ['#5 DN (declared UP)', '#6 UP (declared DN)']"]}) | caught | - | 5 |
| [cp_w_past_tol](../tests/faults/cp_w_past_tol.patch) | lo8_cp XMPBI (pmos ng=1 m=1) W 4 um -> 4.005 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 4 um | `lvs lo8_cp`: LVS mismatch (3 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'cdl': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'gds_labels': ['DN', 'DNB', 'IBN', 'OUT', 'UP', 'UPB', 'VDD', 'VSS'], 'problems': []}) | caught | passes: LVS MATCH (0 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'cdl': ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT'], 'gds_labels': ['DN', 'DNB', 'IBN', 'OUT', 'UP', 'UPB', 'VDD', 'VSS'], 'problems': []}) | 9 |
| [ring_l_past_tol](../tests/faults/ring_l_past_tol.patch) | lo8_bias XMCL (in the ring once, as BIAS/MCL, nmos ng=1) L 0.13 um -> 0.135 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 0.13 um | `lvs lo8_ring`: LVS mismatch (4 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'cdl': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'gds_labels': ['B0', 'B1', 'IREF', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7', 'VDD', 'VSS', 'VTUNE'], 'problems': []}) | caught | passes: LVS MATCH (0 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'cdl': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'gds_labels': ['B0', 'B1', 'IREF', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7', 'VDD', 'VSS', 'VTUNE'], 'problems': []}) | 26 |
| [ring_pin_labels_swapped](../tests/faults/ring_pin_labels_swapped.py) | the texts of two pin labels swapped in the top cell lo8_ring of a copy of the built GDS (IREF <-> VTUNE, on their label layer x/25; every shape stays where it is): the reference-current input is labelled VTUNE and the varactor control IREF | `lvs lo8_ring`: LVS mismatch (4 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'cdl': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'gds_labels': ['B0', 'B1', 'IREF', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7', 'VDD', 'VSS', 'VTUNE'], 'problems': []}) | caught | - | 13 |
| [ring_ports_swapped](../tests/faults/ring_ports_swapped.patch) | the .subckt line of lo8_ring with ports 3 and 4 swapped (IREF VTUNE -> VTUNE IREF): every parent that places the ring by position feeds the reference current into the varactors and VTUNE into the bias; devices and their connections inside the ring are unchanged | `lvs lo8_ring`: LVS mismatch (1 mismatching items; pin order: {'ok': False, 'declared': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'cdl': ['VDD', 'VSS', 'VTUNE', 'IREF', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'gds_labels': ['B0', 'B1', 'IREF', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7', 'VDD', 'VSS', 'VTUNE'], 'problems': ["pin order: .SUBCKT lo8_ring ports ['VDD', 'VSS', 'VTUNE', 'IREF', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'] differ from the declared order ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7']: out of order at ['#3 VTUNE (declared IREF)', '#4 IREF (declared VTUNE)']"]}) | caught | - | 12 |
| [ring_w_past_tol](../tests/faults/ring_w_past_tol.patch) | lo8_bias XMCL (in the ring once, as BIAS/MCL, nmos ng=1) W 2 um -> 2.005 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 2 um | `lvs lo8_ring`: LVS mismatch (4 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'cdl': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'gds_labels': ['B0', 'B1', 'IREF', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7', 'VDD', 'VSS', 'VTUNE'], 'problems': []}) | caught | passes: LVS MATCH (0 mismatching items; pin order: {'ok': True, 'declared': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'cdl': ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'], 'gds_labels': ['B0', 'B1', 'IREF', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7', 'VDD', 'VSS', 'VTUNE'], 'problems': []}) | 24 |
