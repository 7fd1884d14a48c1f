|******************************************************************************
| QA rules case: a component whose only pin is NC, so the file holds no
| [Model] and the check must fail.
|******************************************************************************
[IBIS Ver]      5.1
[File Name]     rules_no_model.ibs
[File Rev]      1.0
|
[Component]     NO_MODEL
[Manufacturer]  handoffaudit test bench
[Package]
| variable      typ          min          max
R_pkg           0.060        0.050        0.070
L_pkg           2.50nH       2.20nH       2.80nH
C_pkg           0.35pF       0.30pF       0.40pF
|
[Pin]  signal_name  model_name
1      PAD          NC
|
[End]
