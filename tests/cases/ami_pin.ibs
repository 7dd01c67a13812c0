[IBIS Ver]      5.0
[File Name]     ami_pin.ibs
[File Rev]      1.0
[Source]        Test case of tests/test_ami_bench.py: one receiver pin, 50 ohm to 1.7 V
|               in the GND Clamp table alone (typ, min), and 25 ohm to 1.2 V split over
|               both tables (max, where the POWER Clamp table counts from 2.6 V)
[Component]     pin_case
[Manufacturer]  Sawrex tests
[Package]
| variable  typ      min      max
R_pkg       0.0      0.0      0.0
L_pkg       0.0      0.0      0.0
C_pkg       0.0      0.0      0.0
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1      rx           rx_case
2      gnd          GND
3      vcc          POWER
|
[Model]         rx_case
Model_type      Input
C_comp          200.0f   150.0f   250.0f
Vinl = 1.6
Vinh = 1.8
[Voltage Range] 2.5      2.4      2.6
|
[GND Clamp]
| voltage   I(typ)      I(min)      I(max)
-2.5        -84.0m      -84.0m      -97.0m
0.0         -34.0m      -34.0m      -22.0m
2.5         16.0m       16.0m       53.0m
|
[POWER Clamp]
| voltage   I(typ)      I(min)      I(max)
-2.5        0.0         0.0         25.0m
0.0         0.0         0.0         0.0
2.5         0.0         0.0         -25.0m
|
[End]
