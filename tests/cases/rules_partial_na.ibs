|******************************************************************************
| QA rules case: the DEMO_OUT_33 model of roundtrip_demo_out_33.ibs with the
| [Pulldown] min current at 0.5 V written as NA, while the rest of the min
| column holds numbers. The order, Ro and monotonic rules cannot judge such a
| column, so each must fail.
|******************************************************************************
[IBIS Ver]      5.1
[File Name]     rules_partial_na.ibs
[File Rev]      1.0
[Source]        Built around the quoted points; not a real device.
|
[Component]     DEMO_CMOS33
[Manufacturer]  handoffaudit test bench
[Package]
| variable      typ          min          max
R_pkg           0.060        0.050        0.070
L_pkg           2.50nH       2.20nH       2.80nH
C_pkg           0.35pF       0.30pF       0.40pF
|
[Pin]  signal_name  model_name
1      OUT          DEMO_OUT_33
2      VCC          POWER
3      GND          GND
|
[Model]         DEMO_OUT_33
Model_type      Output
Polarity        Non-Inverting
| variable      typ          min          max
C_comp          3.00pF       2.80pF       3.20pF
|
[Temperature Range]      25       100      0
[Voltage Range]          3.3V     3.0V     3.6V
|
| Rows at 0 V and 0.1 V only inside the Ro window.
[Pulldown]
| Voltage   I(typ)      I(min)      I(max)
  -1.0      -80.0mA     -55.0mA     -105.0mA
   0.0       0.0         0.0          0.0
   0.1       9.09mA      7.30mA      11.11mA
   0.5       40.0mA      NA          52.0mA
   1.0       70.0mA      52.0mA      92.0mA
   2.0      105.0mA      76.0mA      140.0mA
   3.3      123.1mA      86.2mA      160.0mA
   6.6      140.0mA      95.0mA      180.0mA
|
| Table voltage is Vcc - V(pin).
[Pullup]
| Voltage   I(typ)      I(min)      I(max)
  -1.0       75.0mA      50.0mA      98.0mA
   0.0       0.0         0.0          0.0
   0.1      -7.15mA     -5.80mA     -9.10mA
   0.5      -33.0mA     -25.0mA     -43.0mA
   1.0      -61.96mA    -46.0mA     -80.0mA
   2.0      -88.0mA     -64.0mA     -115.0mA
   3.3      -98.0mA     -70.0mA     -130.0mA
   6.6      -108.0mA    -77.0mA     -142.0mA
|
[GND Clamp]
| Voltage   I(typ)      I(min)      I(max)
  -3.3      -210.0mA    -180.0mA    -240.0mA
  -1.0      -40.0mA     -33.0mA     -48.0mA
  -0.6      -0.5mA      -0.3mA      -0.8mA
   0.0       0.0         0.0          0.0
   3.3       0.0         0.0          0.0
|
[POWER Clamp]
| Voltage   I(typ)      I(min)      I(max)
  -3.3       215.0mA     185.0mA     245.0mA
  -1.0       42.0mA      35.0mA      50.0mA
  -0.6       0.6mA       0.4mA       0.9mA
   0.0       0.0         0.0          0.0
|
| dV/dt_f is made up; the document quotes the rising edge only.
[Ramp]
| variable  typ              min              max
dV/dt_r     0.980/1.05E-9    0.720/1.85E-9    1.180/0.72E-9
dV/dt_f     0.980/0.95E-9    0.720/1.60E-9    1.180/0.66E-9
R_load = 50
|
[End]
