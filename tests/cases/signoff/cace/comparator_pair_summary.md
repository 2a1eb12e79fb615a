
# CACE Summary for comparator_pair

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| cmp.static_current (A) | ngspice              | i_static             |               ​ |          ​ |            ​ |          ​ |        1e-08 | 9.91265e-12 |   Pass ✅    |
| cmp.static_current (A) | ngspice              | i_static_tran        |               ​ |          ​ |            ​ |          ​ |        1e-08 | 9.9064e-12 |   Pass ✅    |
| cmp.static_current (A) | ngspice              | i_static             |               ​ |          ​ |            ​ |          ​ |        1e-08 |          ​ |   Skip 🟧    |
| cmp.static_current (A) | ngspice              | i_static_tran        |               ​ |          ​ |            ​ |          ​ |        1e-08 |          ​ |   Skip 🟧    |
| cmp.static_current (A) | ngspice              | i_static             |               ​ |          ​ |            ​ |          ​ |        1e-08 |          ​ |   Skip 🟧    |
| cmp.static_current (A) | ngspice              | i_static_tran        |               ​ |          ​ |            ​ |          ​ |        1e-08 |          ​ |   Skip 🟧    |
| cmp.decision_errors (count) | ngspice              | decision_errors      |               ​ |          ​ |            ​ |          ​ |          0.0 |        0.0 |   Pass ✅    |
| cmp.decision_time (s) | ngspice              | decision_time        |               ​ |          ​ |            ​ |          ​ |      2.5e-07 | 2.1539e-08 |   Pass ✅    |
| cmp.energy_per_decision (J) | ngspice              | energy_per_decision  |               ​ |          ​ |            ​ |          ​ |        1e-12 | 5.10311e-13 |   Pass ✅    |
| cmp.offset_systematic (LSB) | ngspice              | offset_systematic    |               ​ |          ​ |            ​ |          ​ |          0.5 |  0.0507283 |   Pass ✅    |
| cmp.energy_per_decision_p (J) | ngspice              | energy_per_decision_p |               ​ |          ​ |            ​ |          ​ |        1e-12 | 6.56932e-13 |   Pass ✅    |
| cmp.decision_errors (count) | ngspice              | decision_errors      |               ​ |          ​ |            ​ |          ​ |          0.0 |          ​ |   Skip 🟧    |
| cmp.decision_time (s) | ngspice              | decision_time        |               ​ |          ​ |            ​ |          ​ |      2.5e-07 |          ​ |   Skip 🟧    |
| cmp.energy_per_decision (J) | ngspice              | energy_per_decision  |               ​ |          ​ |            ​ |          ​ |        1e-12 |          ​ |   Skip 🟧    |
| cmp.offset_systematic (LSB) | ngspice              | offset_systematic    |               ​ |          ​ |            ​ |          ​ |          0.5 |          ​ |   Skip 🟧    |
| cmp.energy_per_decision_p (J) | ngspice              | energy_per_decision_p |               ​ |          ​ |            ​ |          ​ |        1e-12 |          ​ |   Skip 🟧    |
| cmp.decision_errors (count) | ngspice              | decision_errors      |               ​ |          ​ |            ​ |          ​ |          0.0 |          ​ |   Skip 🟧    |
| cmp.decision_time (s) | ngspice              | decision_time        |               ​ |          ​ |            ​ |          ​ |      2.5e-07 |          ​ |   Skip 🟧    |
| cmp.energy_per_decision (J) | ngspice              | energy_per_decision  |               ​ |          ​ |            ​ |          ​ |        1e-12 |          ​ |   Skip 🟧    |
| cmp.offset_systematic (LSB) | ngspice              | offset_systematic    |               ​ |          ​ |            ​ |          ​ |          0.5 |          ​ |   Skip 🟧    |
| cmp.energy_per_decision_p (J) | ngspice              | energy_per_decision_p |               ​ |          ​ |            ​ |          ​ |        1e-12 |          ​ |   Skip 🟧    |
| cmp.offset_sigma_n (V) | ngspice              | sigma_n              |               ​ |          ​ |            ​ |          ​ | 0.0029999999999999996 | 0.00132228 |   Pass ✅    |
| cmp.offset_sigma_p (V) | ngspice              | sigma_p              |               ​ |          ​ |            ​ |          ​ | 0.0029999999999999996 | 0.00257554 |   Pass ✅    |
| cmp.offset_sigma_diff (LSB) | ngspice              | sigma_diff           |               ​ |          ​ |            ​ |          ​ |       0.1667 |  0.0298892 |   Pass ✅    |
| cmp.offset_sigma_n (V) | ngspice              | sigma_n              |               ​ |          ​ |            ​ |          ​ | 0.0029999999999999996 |          ​ |   Skip 🟧    |
| cmp.offset_sigma_p (V) | ngspice              | sigma_p              |               ​ |          ​ |            ​ |          ​ | 0.0029999999999999996 |          ​ |   Skip 🟧    |
| cmp.offset_sigma_diff (LSB) | ngspice              | sigma_diff           |               ​ |          ​ |            ​ |          ​ |       0.1667 |          ​ |   Skip 🟧    |
| cmp.offset_sigma_n (V) | ngspice              | sigma_n              |               ​ |          ​ |            ​ |          ​ | 0.0029999999999999996 |          ​ |   Skip 🟧    |
| cmp.offset_sigma_p (V) | ngspice              | sigma_p              |               ​ |          ​ |            ​ |          ​ | 0.0029999999999999996 |          ​ |   Skip 🟧    |
| cmp.offset_sigma_diff (LSB) | ngspice              | sigma_diff           |               ​ |          ​ |            ​ |          ​ |       0.1667 |          ​ |   Skip 🟧    |

