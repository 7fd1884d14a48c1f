[IBIS Ver]              5.1
[File Name]             handed_pulldown_length.ibs
[File Rev]              0.1
[Source]                ngspice runs of sky130_fd_io__top_gpiov2
as extracted with Magic from the sky130 kit layout
[Notes]                 Model gpio_dm110_fast: DM[2:0] = 110, SLOW = 0.
typ: tt_tt_025C_1v80_3v30 (VCCD 1.80 V, VDDIO 3.30 V)
min: ss_ss_100C_1v60_3v00 (VCCD 1.60 V, VDDIO 3.00 V)
max: ff_ff_n40C_1v95_5v50 (VCCD 1.95 V, VDDIO 5.50 V)
C_comp and [Package] hold the typ corner's own value as typ, and the least and
greatest of the corners written as min and max.
No package description was given, so [Package] is
zero and the die pad alone is modelled.
Generated sample with the pulldown_length fault planted: the extraction's
post-processing step doubles l of the pull-down devices on PAD, the typ column
is characterised again with ngspice and the min and max columns are those of
the clean build. Written by:
python3 tests/cases/handed_faults.py pulldown_length \
  --build BUILD --work EMPTY_FOLDER \
  --output tests/cases/handed_pulldown_length.ibs
|
[Component]             sky130_fd_io__top_gpiov2
[Manufacturer]          SkyWater sky130 kit
[Package]
| variable              typ              min              max
R_pkg                   0.0Ohm           0.0Ohm           0.0Ohm
L_pkg                   0.0H             0.0H             0.0H
C_pkg                   0.0F             0.0F             0.0F
|
[Pin]  signal_name  model_name
PAD    PAD          gpio_dm110_fast
|
[Model]                 gpio_dm110_fast
Model_type              3-state
Polarity                Non-Inverting
Enable                  Active-Low
| variable              typ              min              max
C_comp                  1.948562pF       1.876491pF       1.99478pF
[Temperature Range]     25.0             100.0            -40.0
[Voltage Range]         3.3V             3.0V             5.5V
|
[Pulldown]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    -99.5811mA   -68.92833mA    -174.454mA
    -3.3V   -70.07399mA   -60.02433mA     -155.78mA
    -2.3V   -57.28719mA   -54.63195mA   -140.7469mA
   -1.55V   -45.95415mA   -48.53915mA   -119.6405mA
  -1.005V   -36.80691mA   -41.37299mA   -101.4982mA
 -915.0mV   -35.69001mA   -40.15336mA   -103.7613mA
 -825.0mV   -35.68014mA   -39.13951mA   -113.5085mA
 -760.0mV   -36.93615mA   -38.67702mA   -109.5305mA
 -700.0mV    -37.1347mA   -38.74722mA   -102.5896mA
 -605.0mV   -33.03102mA   -38.89735mA   -90.21365mA
 -530.0mV   -28.89371mA   -35.77546mA   -79.60556mA
 -165.0mV   -8.703159mA   -11.24917mA   -25.74185mA
  -20.0mV   -1.041794mA   -1.365245mA   -3.180005mA
   50.0mV    2.557111mA    3.341815mA    7.873135mA
  100.0mV    5.028439mA    6.541536mA    15.55035mA
  200.0mV    9.718086mA     12.5279mA    30.32944mA
  350.0mV    16.13552mA    20.52156mA    51.10454mA
  550.0mV    23.57985mA    29.45836mA    76.31938mA
  750.0mV    29.79824mA    36.56082mA    98.83129mA
     1.0V    35.88407mA    42.94029mA    123.2998mA
     1.3V    40.64074mA    47.22929mA    146.9402mA
    1.65V    43.13783mA    49.83994mA    164.2428mA
     2.3V    45.02102mA    52.64972mA    175.1541mA
    3.97V    47.31117mA    55.84823mA    184.5104mA
    5.45V    47.05396mA    56.22061mA    191.5733mA
    6.08V    49.36278mA     59.7419mA    199.7591mA
   6.645V    54.52459mA    67.54932mA    215.3123mA
    7.15V    62.86409mA    79.51196mA    239.9565mA
     7.6V     74.1747mA    95.37254mA    274.7709mA
     8.1V    91.13836mA    120.2489mA    332.0224mA
     8.6V    113.2697mA    154.1593mA    413.0439mA
    9.15V    144.1561mA    203.5592mA    534.1907mA
    9.75V    186.1465mA    273.8252mA     709.466mA
    10.4V    242.1356mA    371.4141mA    955.0668mA
    11.0V     303.917mA    483.1274mA     1.237773A
|
[Pullup]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    32.61992mA    25.69678mA    49.97512mA
   -3.85V    29.12762mA    22.45187mA    44.52215mA
   -1.65V    22.29915mA    16.65903mA    34.35333mA
    -1.4V    22.12428mA    16.09079mA    34.75688mA
    -1.3V    22.54972mA    16.04095mA    36.61608mA
   -1.25V    23.05542mA    16.09822mA     38.8453mA
  -1.185V    24.28905mA    16.31752mA    44.74024mA
  -1.115V    26.95456mA    16.85277mA    53.96331mA
   -1.07V    29.57507mA    17.46074mA    56.38217mA
   -1.01V    32.53344mA    18.72635mA     55.0604mA
 -955.0mV    32.72905mA    20.21339mA    52.50181mA
 -890.0mV    30.91033mA    21.43695mA     49.1417mA
 -830.0mV    28.53767mA    20.97309mA    45.84721mA
 -655.0mV    21.01773mA    15.80443mA    35.10808mA
 -410.0mV    12.53981mA    9.345005mA    21.49227mA
 -175.0mV    5.194833mA    3.824567mA    9.126351mA
   50.0mV    -1.43512mA   -1.045617mA   -2.586255mA
  200.0mV   -5.486807mA   -3.991159mA   -10.07906mA
  350.0mV    -9.16995mA   -6.658439mA   -17.18206mA
  550.0mV   -13.53321mA   -9.800591mA   -26.06634mA
  800.0mV   -18.15437mA   -13.09683mA   -36.26697mA
     1.1V   -22.55584mA   -16.18573mA   -47.24734mA
    1.45V   -26.12702mA   -18.67807mA   -58.41964mA
    1.95V   -29.07927mA   -20.85034mA   -71.18109mA
     2.5V   -31.32921mA   -22.55989mA   -79.04326mA
   3.655V   -34.91409mA   -25.03035mA    -87.5665mA
   4.435V   -35.87704mA   -24.79432mA    -91.6453mA
     6.6V   -35.71922mA   -23.55312mA   -101.1848mA
     7.4V   -37.84974mA   -25.25017mA   -106.7701mA
     8.0V   -41.88901mA   -27.81423mA   -116.0196mA
    8.55V   -49.06754mA   -31.57504mA   -130.9926mA
     9.1V    -59.9425mA   -37.15964mA   -154.6336mA
    9.65V   -75.25388mA   -45.05738mA   -189.2346mA
   10.25V    -97.9857mA   -56.88939mA   -241.8265mA
   10.85V   -127.9748mA   -72.67714mA   -311.9034mA
    11.0V   -136.7121mA   -77.31079mA   -332.3387mA
|
[GND Clamp]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    -6.064618A    -6.172968A     -6.03551A
   -1.55V   -919.6234mA    -1.037926A   -833.1765mA
    -1.1V   -363.6514mA    -482.195mA   -270.3626mA
 -980.0mV   -224.4155mA   -340.8482mA    -133.006mA
 -925.0mV   -164.0215mA    -278.157mA   -77.15775mA
 -895.0mV   -132.6254mA   -244.7494mA   -50.93034mA
 -875.0mV   -112.5418mA   -222.8576mA    -36.1665mA
 -860.0mV   -98.03972mA   -206.6699mA   -26.98686mA
 -845.0mV   -84.11551mA   -190.7063mA   -19.68169mA
 -835.0mV   -75.20836mA   -180.2021mA   -15.88283mA
 -825.0mV    -66.6441mA   -169.8194mA   -12.88657mA
 -815.0mV   -58.52699mA   -159.5688mA   -10.58983mA
 -805.0mV   -50.79662mA   -149.4623mA   -8.859575mA
 -795.0mV    -43.5553mA   -139.5131mA   -7.558106mA
 -780.0mV   -33.72686mA   -124.9174mA   -6.149015mA
 -765.0mV   -25.28642mA    -110.767mA   -5.130427mA
 -750.0mV   -18.35033mA    -97.1626mA   -4.321565mA
 -740.0mV   -14.57554mA   -88.36225mA   -3.850981mA
 -730.0mV    -11.4518mA   -79.88428mA   -3.418288mA
 -720.0mV   -8.926189mA   -71.72509mA   -3.016234mA
 -710.0mV   -6.926003mA   -63.91622mA   -2.641317mA
 -700.0mV   -5.368278mA   -56.54243mA   -2.292237mA
 -690.0mV   -4.169454mA   -49.54032mA   -1.968946mA
 -680.0mV   -3.252866mA   -42.99104mA   -1.672033mA
 -665.0mV    -2.26739mA   -34.08814mA   -1.277905mA
 -650.0mV   -1.603652mA   -26.37035mA   -947.1484uA
 -635.0mV   -1.147906mA   -19.88887mA   -679.8733uA
 -620.0mV   -827.4891uA   -14.63405mA   -472.9601uA
 -610.0mV   -665.9545uA   -11.77621mA    -365.421uA
 -600.0mV   -535.3279uA   -9.390718mA   -279.1702uA
 -590.0mV   -429.1741uA   -7.429212mA   -211.2285uA
 -580.0mV   -342.7276uA   -5.838141mA   -158.5495uA
 -570.0mV   -272.3805uA   -4.562787mA   -118.2424uA
 -560.0mV   -215.3203uA   -3.550694mA   -87.72846uA
 -545.0mV   -149.7991uA   -2.423219mA   -55.64428uA
 -530.0mV   -103.0481uA   -1.646259mA   -35.04672uA
 -510.0mV   -61.74038uA   -979.7212uA   -18.76095uA
 -485.0mV    -32.1491uA   -511.2906uA   -8.497921uA
 -445.0mV   -11.24232uA   -180.7914uA   -2.349468uA
 -345.0mV   -813.6103nA   -13.51262uA    -94.3301nA
    11.0V    692.7792pA    12.48779nA     657.252pA
|
[POWER Clamp]
| Voltage       I(typ)       I(min)       I(max)
    -5.5V     3.41979A    3.456482A    3.401282A
   -1.85V   556.0407mA   616.0635mA   515.2121mA
    -1.4V    223.155mA   286.1021mA   178.5903mA
    -1.3V   153.9765mA   216.5855mA     109.56mA
   -1.25V   120.9747mA   182.8842mA   77.43407mA
   -1.19V   83.65433mA   143.7665mA   42.99333mA
   -1.16V   66.34136mA   124.9196mA   28.68269mA
   -1.14V   55.52743mA   112.6863mA   20.70648mA
  -1.125V   47.82507mA   103.7126mA   15.72882mA
   -1.11V    40.6221mA   94.93267mA   11.68142mA
    -1.1V    36.0818mA   89.20931mA   9.498589mA
   -1.09V   31.79396mA    83.5664mA   7.703471mA
   -1.08V   27.77275mA   78.04615mA   6.258237mA
   -1.07V   24.03986mA   72.64582mA   5.114988mA
   -1.06V   20.61268mA   67.37484mA   4.221853mA
  -1.045V   16.07383mA   59.73334mA    3.24273mA
   -1.03V   12.27487mA   52.44337mA   2.570817mA
  -1.015V   9.201209mA   45.54585mA   2.099903mA
    -1.0V   6.793502mA   39.10794mA   1.758098mA
 -990.0mV   5.527063mA   35.04062mA   1.578398mA
 -980.0mV   4.484607mA   31.25255mA    1.42618mA
 -965.0mV   3.280009mA   25.97796mA   1.235633mA
 -950.0mV   2.414897mA   21.26389mA   1.077879mA
 -930.0mV   1.639051mA   15.91202mA   903.4836uA
 -910.0mV   1.149279mA    11.5954mA   759.2134uA
 -895.0mV   902.8227uA   9.005275mA   666.4781uA
 -880.0mV   724.9672uA   6.916779mA   584.8678uA
 -865.0mV   594.6084uA   5.267594mA   513.0069uA
 -850.0mV     497.34uA    3.98944mA   449.7874uA
 -835.0mV   423.3838uA   3.014696mA   394.2311uA
 -815.0mV   349.7679uA    2.08091mA   330.3331uA
 -790.0mV   283.0473uA    1.33196mA   262.5519uA
 -755.0mV   208.6593uA   750.5749uA   177.8758uA
 -700.0mV   103.8554uA   325.5258uA   71.33547uA
 -595.0mV   13.73847uA   58.32383uA   5.401581uA
  950.0mV         0.0A         0.0A         0.0A
    11.0V         0.0A         0.0A         0.0A
|
[Ramp]
| variable  typ                  min                  max
dV/dt_r     860.2004m/2.210273n  626.1496m/3.026192n  2.132689/13.16927n
dV/dt_f     1.212197/15.61326n   1.242515/13.28825n   2.868109/4.397116n
R_load = 50.0Ohm
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|      Time        V(typ)        V(min)        V(max)
       0.0s    295.4506uV    261.6143uV    282.1199uV
    616.8ps   -40.03938uV    5.898402uV   -1.585731mV
    778.4ps   -25.53844uV   -15.35161uV   -28.53847mV
    955.4ps    1.880039mV   -46.87678uV   -46.71106mV
   1.0305ns    -4.95948mV   -69.23543uV   -73.89309mV
   1.0761ns   -11.35817mV   -53.37437uV   -62.28848mV
   1.1579ns   -20.27901mV    150.5057uV   -29.79904mV
   1.2295ns   -26.20109mV     588.364uV   -16.42392mV
   1.2606ns   -28.53657mV    859.3848uV    14.15442mV
   1.2899ns   -30.66643mV     1.04957mV     65.7096mV
   1.3306ns   -33.43226mV    1.007548mV    164.8813mV
   1.3829ns   -36.67459mV    18.41253uV    299.4047mV
   1.4201ns   -38.82518mV   -1.328133mV    368.3916mV
   1.4621ns   -40.49074mV   -3.383547mV    419.5891mV
   1.5234ns    -41.1474mV   -6.183205mV    463.0303mV
   1.6133ns   -42.63956mV   -9.420932mV    490.4347mV
   1.7828ns   -53.40891mV   -14.82663mV    504.4452mV
   1.8765ns   -55.16628mV   -17.05471mV    505.5967mV
   1.9598ns    -44.4896mV   -18.05063mV    508.9053mV
   2.0274ns   -31.00384mV   -19.18978mV    527.9763mV
   2.1106ns   -18.85162mV   -21.79016mV    575.6727mV
   2.1867ns   -14.92042mV   -25.57199mV    638.7044mV
   2.2309ns   -11.91519mV   -28.02596mV    680.8062mV
   2.2504ns   -8.430291mV   -28.93617mV    703.3551mV
   2.2651ns   -4.434307mV   -29.40817mV    720.3535mV
   2.3082ns    13.41655mV   -29.38589mV    772.4803mV
    2.363ns    48.71163mV   -26.63369mV    845.8064mV
   2.4915ns    146.8368mV   -15.36969mV     1.036023V
   2.5516ns    183.4525mV   -10.77419mV     1.128345V
    2.595ns    203.2568mV   -8.156802mV     1.195133V
   2.6622ns    223.7749mV   -4.988302mV     1.297669V
   2.7541ns    239.8142mV   -1.941854mV     1.434654V
   2.8693ns    249.1743mV   -11.38169uV     1.596635V
   2.9533ns    250.9338mV    -131.008uV     1.695455V
   3.0261ns    251.0646mV   -1.644172mV      1.76149V
   3.0455ns    250.9857mV   -2.183208mV     1.775782V
   3.0541ns    250.9333mV   -2.422162mV     1.781543V
   3.1329ns     250.439mV   -4.106395mV      1.82462V
   3.1891ns    250.1243mV   -1.264178mV     1.843846V
   3.2472ns    249.8231mV    8.991602mV     1.855898V
   3.3073ns     249.505mV    27.42513mV     1.863917V
   3.4089ns    251.2916mV    68.69043mV     1.874274V
   3.4595ns    257.3959mV    90.22303mV     1.879016V
   3.5186ns    270.3031mV    113.8285mV     1.884482V
   3.5626ns    282.4956mV     129.398mV     1.888565V
   3.5772ns    287.6483mV    134.1757mV     1.889919V
   3.6431ns    311.5324mV    152.6504mV     1.896122V
   3.7235ns    346.5638mV     168.928mV      1.90378V
   3.8132ns    391.3994mV    180.6028mV     1.912411V
   3.9058ns    445.1387mV     187.942mV     1.921457V
   4.1127ns    577.0079mV    195.7228mV     1.941772V
    4.319ns    703.5292mV    196.2561mV     1.962034V
   4.3327ns    711.6119mV     196.201mV      1.96338V
   4.3737ns    734.4265mV    196.0361mV     1.967406V
   4.4727ns    788.6864mV    195.6274mV     1.977063V
   4.6156ns    859.9982mV     195.195mV     1.990992V
   4.7357ns    913.0642mV    194.9529mV     2.002659V
   4.8257ns    949.2781mV    195.5377mV     2.011346V
    4.904ns      978.56mV    198.5619mV     2.018904V
   4.9746ns     1.002436V    204.6364mV     2.025718V
   5.0188ns     1.016291V    209.7663mV     2.029984V
    5.126ns     1.046203V    227.5151mV     2.040258V
   5.2741ns     1.079035V    257.8712mV     2.054389V
   5.4398ns      1.10813V     299.581mV     2.070199V
   5.5935ns      1.12953V    344.1104mV     2.084734V
   5.7519ns     1.144697V    394.0349mV     2.099643V
   5.8202ns     1.149329V    416.0766mV     2.106072V
   6.0412ns      1.16105V    485.4236mV     2.126756V
   6.1421ns     1.164645V    515.4833mV     2.136113V
   6.1944ns     1.166509V    530.3065mV     2.140963V
   6.4189ns     1.171963V    591.2332mV     2.161781V
   6.6301ns     1.175491V    641.6456mV     2.181077V
    6.741ns     1.177028V    666.3108mV     2.191209V
   6.9303ns      1.17946V    703.9476mV     2.208352V
    7.175ns     1.182151V    745.4194mV     2.230368V
   7.4068ns     1.184354V    776.5035mV     2.251006V
   7.6839ns     1.186759V    805.5664mV     2.275488V
   8.0195ns     1.189535V    833.7256mV     2.304696V
   8.1453ns     1.190561V    842.4489mV     2.315574V
   8.5063ns      1.19339V    862.9119mV      2.34645V
   8.7717ns     1.195445V    874.5644mV      2.36881V
   9.3518ns     1.199645V    893.2716mV     2.416834V
   9.9228ns     1.203723V     905.818mV      2.46305V
  10.9132ns     1.210337V    917.5976mV     2.540293V
  12.6261ns     1.221158V    926.1616mV     2.664508V
  14.3917ns     1.231702V    931.1814mV     2.776633V
  14.6349ns     1.233102V    931.7997mV      2.77871V
  14.9214ns     1.234751V    932.4961mV     2.813153V
   15.423ns     1.237639V    933.7155mV     2.843399V
  15.4495ns     1.237792V    933.7799mV     2.844946V
  17.8958ns     1.251197V    939.1256mV     2.976317V
  19.7081ns     1.260618V    942.6639mV     3.059594V
  21.5835ns     1.270013V    946.0656mV     3.132871V
  23.7429ns      1.28017V    949.7691mV     3.205519V
  26.5889ns     1.292653V    954.3792mV     3.283782V
  30.1974ns     1.307357V    959.8775mV     3.356447V
   33.451ns     1.319464V    964.5667mV     3.404056V
  36.9022ns     1.331167V    969.2896mV     3.441344V
  40.3337ns     1.341727V    973.7441mV     3.468618V
  48.3337ns     1.362373V    983.1754mV     3.508454V
  60.3337ns     1.385251V    995.1471mV     3.535726V
  76.3337ns     1.404942V     1.007668V     3.548576V
  96.3337ns     1.418772V     1.018993V     3.553012V
 128.3337ns     1.428449V     1.030254V     3.554278V
 180.3337ns     1.432672V     1.038673V     3.554426V
 283.9601ns     1.433515V     1.042879V     3.554426V
 339.9601ns     1.433515V     1.043321V     3.554426V
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|     Time      V(typ)       V(min)       V(max)
      0.0s   1.279964V    929.436mV     720.13mV
   616.8ps    1.27946V   929.0051mV   715.0586mV
   679.7ps   1.279524V   928.9684mV   715.1092mV
   719.0ps   1.279625V   928.9545mV   741.3074mV
   755.7ps   1.279795V   928.9539mV   795.9457mV
   778.6ps   1.279936V   928.9619mV   854.4585mV
   799.0ps   1.280024V   928.9741mV   929.7031mV
   816.1ps   1.279993V   928.9854mV    1.014876V
   833.5ps   1.279891V   928.9976mV    1.130176V
   844.8ps   1.279755V   929.0063mV    1.223075V
   859.5ps   1.279475V   929.0177mV    1.369233V
   874.5ps   1.279033V   929.0305mV    1.544879V
   881.1ps   1.278769V   929.0364mV    1.630195V
   888.6ps   1.278389V   929.0431mV    1.732295V
   910.2ps   1.276769V   929.0642mV    2.051458V
   934.4ps   1.273939V   929.0938mV    2.441707V
   972.6ps   1.267551V    929.161mV     3.10135V
   973.9ps   1.267322V   929.1637mV    3.124175V
  1.0056ns   1.262673V   929.2462mV    3.672054V
  1.0236ns   1.261693V   929.3041mV    3.959552V
  1.0374ns   1.262314V   929.3523mV    4.153403V
  1.0509ns   1.264531V   929.3995mV    4.313823V
  1.0688ns   1.270206V    929.467mV    4.488836V
  1.0696ns   1.270618V   929.4701mV    4.496023V
  1.0755ns   1.273658V   929.4928mV    4.545759V
  1.0963ns   1.286898V   929.5565mV    4.697611V
  1.1202ns   1.307999V   929.5722mV    4.835184V
  1.1473ns   1.341483V   929.4703mV    4.953958V
  1.1772ns   1.389006V   929.1271mV    5.049376V
    1.21ns   1.452594V   928.3795mV    5.129525V
  1.2464ns   1.539381V   926.7937mV      5.2091V
   1.282ns   1.639616V   924.1763mV    5.279771V
  1.2924ns    1.67143V     923.15mV    5.297505V
  1.2987ns   1.691113V   922.5283mV    5.307517V
  1.3453ns   1.845688V   917.2679mV    5.367063V
  1.4219ns   2.111832V    912.653mV    5.427069V
  1.4729ns   2.283342V    920.278mV     5.45063V
  1.4782ns   2.300947V   921.7072mV    5.452521V
  1.5198ns   2.436491V   940.0624mV    5.464522V
   1.566ns   2.581037V   974.4042mV    5.472612V
  1.6065ns   2.700451V    1.017452V    5.477108V
  1.6498ns   2.818131V    1.077674V    5.480129V
  1.6788ns   2.889822V    1.127015V    5.481431V
  1.6814ns     2.8961V    1.131663V    5.481522V
  1.7189ns   2.977918V    1.205973V    5.482885V
  1.7565ns   3.047001V    1.293472V    5.484118V
  1.7753ns   3.076501V    1.341231V    5.484517V
  1.7813ns   3.084724V    1.356799V    5.484609V
  1.8121ns   3.122828V    1.440684V    5.484783V
  1.8564ns   3.163745V    1.566284V    5.484422V
  1.9183ns   3.204532V    1.749331V    5.483476V
  1.9751ns   3.232289V    1.923999V    5.481902V
  1.9882ns   3.237655V    1.964888V     5.48155V
  2.0677ns    3.26111V    2.215545V    5.480505V
  2.1466ns   3.272165V    2.457837V    5.480817V
  2.1816ns   3.274609V    2.556732V    5.481061V
  2.1928ns   3.275214V    2.587331V     5.48113V
  2.2249ns     3.2768V    2.666335V    5.481329V
  2.2558ns   3.278613V    2.732467V    5.481564V
  2.2866ns   3.280709V    2.783748V    5.481807V
  2.3131ns   3.282598V    2.817867V    5.482174V
  2.3537ns   3.285355V     2.85579V     5.48274V
  2.4136ns   3.288757V    2.893529V    5.483814V
  2.4916ns   3.292055V    2.927833V     5.48523V
  2.5951ns   3.294917V    2.958056V    5.486954V
   2.723ns   3.296944V      2.9786V    5.488793V
  2.9255ns   3.297021V    2.991788V    5.492211V
   3.381ns   3.288714V     2.99391V    5.499461V
  3.9939ns   3.289781V    2.999234V    5.499429V
  5.2852ns   3.298188V    2.991464V    5.499429V
  8.6287ns   3.299925V    2.999428V    5.499429V
 10.4204ns   3.299925V    2.999855V    5.499429V
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|     Time       V(typ)       V(min)       V(max)
      0.0s    1.433294V    1.043279V    3.553975V
   303.7ps    1.435906V    1.045291V    3.555692V
   525.7ps    1.435943V    1.045362V    3.559042V
   626.0ps    1.435164V    1.045351V    3.578643V
   653.7ps    1.434828V    1.045366V    3.566764V
   676.6ps    1.434564V    1.045388V    3.536678V
   695.1ps    1.434382V    1.045409V    3.488185V
   710.7ps    1.434303V    1.045427V    3.425207V
   725.5ps    1.434314V    1.045439V    3.345666V
   741.8ps    1.434447V    1.045444V    3.239641V
   760.1ps    1.434824V    1.045433V    3.099654V
   781.6ps     1.43559V    1.045394V    2.910634V
   787.6ps    1.435856V    1.045378V    2.853579V
   792.2ps    1.436059V    1.045366V    2.808314V
   810.9ps    1.437169V     1.04529V    2.614857V
   840.5ps    1.439723V    1.045115V    2.279597V
   877.8ps    1.444945V     1.04484V    1.836931V
   890.8ps    1.447408V    1.044738V    1.684952V
   912.4ps    1.452314V     1.04457V    1.442339V
   934.2ps    1.458099V    1.044405V    1.215356V
   946.2ps    1.461349V    1.044319V    1.100016V
   963.4ps    1.465595V    1.044198V   949.7463mV
   971.5ps    1.466995V    1.044148V   883.5853mV
   984.9ps     1.46903V    1.044066V   785.6293mV
   997.5ps    1.469788V    1.044018V   703.2167mV
   1.018ns    1.468122V    1.043981V   590.9369mV
  1.0384ns    1.461582V    1.044005V   499.5438mV
   1.059ns     1.44953V    1.044201V   423.6037mV
  1.0812ns    1.427686V    1.044547V   356.4646mV
  1.0991ns     1.40416V    1.044922V   311.9084mV
   1.118ns    1.373206V    1.045471V   272.3563mV
  1.1358ns    1.338977V    1.046133V   240.8561mV
  1.1581ns    1.289903V    1.047173V   207.9861mV
  1.1861ns    1.218858V    1.048897V   175.3494mV
  1.2106ns    1.149623V    1.050929V   153.6407mV
  1.2133ns    1.141803V    1.051217V    151.569mV
  1.2506ns    1.024338V    1.055548V   127.6078mV
  1.3158ns   801.5148mV    1.065968V   88.89764mV
  1.3397ns   719.3265mV    1.069836V   75.36038mV
  1.3409ns   715.2527mV    1.070029V   74.73082mV
   1.379ns   589.6204mV    1.073454V   57.37375mV
  1.4124ns   488.3761mV    1.072255V   45.97157mV
  1.4452ns   397.4646mV      1.0657V   37.27869mV
  1.4712ns   332.2731mV    1.054932V   31.67072mV
  1.4915ns   288.0299mV    1.042951V   27.87991mV
  1.4974ns   275.1741mV    1.038696V   26.86645mV
  1.5147ns   242.1879mV    1.025259V   24.10189mV
  1.5315ns   212.5891mV    1.009516V   21.74972mV
  1.5547ns   179.2637mV   984.0609mV   19.37109mV
  1.5721ns   159.0136mV   962.9022mV   18.36492mV
  1.5996ns   132.1622mV   924.6945mV   17.60216mV
  1.6227ns    114.505mV    888.947mV   17.43198mV
  1.6519ns   96.21048mV    839.174mV   17.50056mV
  1.6544ns    94.7659mV   834.5698mV    17.5154mV
  1.6931ns   76.58557mV   762.1415mV   17.72245mV
  1.7631ns   54.19758mV   621.6761mV   16.62536mV
  1.8123ns   43.65433mV   521.8312mV   14.66763mV
  1.8144ns   43.26863mV   517.6013mV   14.58286mV
  1.8654ns   35.44016mV   419.5848mV   12.85534mV
    1.91ns   29.73189mV   341.9372mV   12.26792mV
  1.9529ns   24.63221mV   274.2706mV   11.54418mV
  1.9884ns   20.77985mV   224.3696mV   10.93588mV
  1.9988ns   19.74482mV   211.3597mV   10.77325mV
   2.007ns   18.96711mV    201.102mV   10.64503mV
  2.0264ns   17.28634mV   176.8337mV   10.34166mV
  2.0611ns   14.85905mV   140.2701mV   9.875642mV
   2.107ns   12.68791mV   103.1227mV   9.359415mV
  2.1451ns   11.71735mV   80.47935mV   9.000648mV
   2.186ns   10.92421mV   63.01118mV   8.678085mV
   2.239ns   9.927421mV   47.10367mV   8.305161mV
  2.3137ns   9.106919mV   32.67839mV    7.83502mV
  2.4241ns   7.492364mV   20.14858mV   7.228383mV
  2.6044ns   4.258711mV   10.33622mV    6.29801mV
  2.9281ns   2.173573mV   3.249111mV   4.044747mV
  3.5176ns   6.986459mV   3.424691mV   1.919503mV
  4.3923ns    5.75615mV   1.735202mV   1.171754mV
  5.1558ns   4.244716mV   3.913579mV   969.8647uV
  9.7858ns   1.591932mV   855.0294uV   813.9708uV
 23.1422ns   636.1732uV   155.6303uV   813.9708uV
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|      Time      V(typ)       V(min)       V(max)
       0.0s    3.29952V    2.999578V    5.499478V
    593.5ps   3.300145V    3.000014V    5.500294V
    685.2ps   3.300041V    2.999993V    5.539187V
    781.8ps   3.299313V    3.000074V    5.563883V
    963.4ps   3.298907V    3.000063V    5.583014V
   1.0449ns   3.309491V    2.999788V    5.562623V
    1.167ns   3.327044V     2.99895V    5.524206V
   1.2908ns   3.334493V    2.997705V    5.507697V
   1.3576ns   3.337975V    2.999747V    5.461805V
   1.4549ns   3.340667V    3.007724V    5.346245V
    1.576ns   3.336879V    3.019381V    5.190645V
   1.6581ns    3.32738V    3.023892V    5.111785V
   1.7992ns   3.313586V    3.028387V      5.0113V
   1.9531ns   3.305294V    3.030625V     4.84497V
   2.1917ns   3.302252V    3.023587V    4.575374V
   2.2067ns   3.302357V    3.022624V     4.55992V
   2.2235ns   3.302456V    3.021546V    4.542613V
   2.3728ns   3.301448V    3.012335V    4.395204V
   2.4708ns   3.287486V    3.008238V    4.304969V
   2.6001ns   3.250671V    3.004636V    4.194381V
   2.8744ns   3.159947V    3.000564V    3.988081V
   3.0369ns   3.119274V    3.000779V    3.873349V
   3.2218ns   3.090013V    3.001841V    3.740025V
   3.3988ns   3.074377V    2.997862V    3.614229V
   3.5628ns   3.064814V    2.978556V    3.501881V
   3.8039ns   3.042647V    2.935695V    3.342638V
   4.0911ns   3.000793V    2.888989V    3.158898V
   4.1454ns   2.991811V    2.881756V    3.124724V
   4.1811ns   2.985544V    2.877247V    3.102256V
   4.4855ns    2.93191V    2.849619V    2.912272V
   4.6861ns   2.898237V    2.838245V    2.788593V
   4.7638ns     2.8856V    2.834575V    2.740928V
   4.9725ns   2.855283V     2.81929V    2.613937V
   5.1769ns   2.829967V    2.787587V    2.490322V
   5.5599ns   2.793219V    2.705988V    2.261408V
   5.9595ns   2.768158V    2.623823V    2.030006V
   6.1736ns    2.75867V    2.585954V    1.910486V
   6.2102ns   2.757364V    2.579673V    1.890417V
   6.5349ns   2.746608V    2.534469V    1.718395V
   6.6185ns   2.744081V    2.524081V    1.676256V
   6.6371ns   2.743557V     2.52177V    1.666989V
   6.9446ns   2.734782V    2.492333V    1.528499V
   7.4355ns   2.719108V    2.459705V    1.326322V
   7.8788ns   2.701282V    2.439632V     1.19329V
   8.2846ns   2.682024V    2.422575V    1.091551V
   8.5953ns   2.665677V    2.407141V    1.030733V
   9.1634ns   2.630952V    2.371147V   952.6407mV
   9.7818ns   2.587948V     2.31995V    898.811mV
  10.6799ns   2.516821V    2.232141V   852.4411mV
  12.0333ns   2.395056V    2.082894V   821.1596mV
  13.0313ns   2.298715V    1.967391V   814.4791mV
   13.155ns   2.286608V    1.953009V   813.7377mV
  14.9573ns   2.111535V    1.749917V   803.6493mV
  15.7837ns   2.034291V    1.662512V   799.4518mV
  17.0461ns   1.922282V    1.539181V   793.5242mV
  17.9976ns   1.844615V    1.455135V    789.382mV
  19.1096ns   1.762071V    1.367975V   784.8962mV
  19.3136ns   1.747935V    1.353722V   784.1199mV
  19.5317ns   1.733197V    1.338484V     783.29mV
  20.2179ns   1.689469V    1.293104V   780.7866mV
   20.381ns   1.679692V    1.283149V    780.212mV
  21.3238ns   1.629838V    1.230032V   777.0053mV
  22.5143ns   1.581952V    1.174432V   773.2111mV
  23.9449ns   1.536317V    1.122155V   769.0025mV
  25.8858ns   1.489901V    1.071422V   763.8863mV
  26.2242ns     1.4833V    1.068434V   763.0355mV
  28.0537ns   1.453671V    1.033308V   758.8197mV
  30.5893ns   1.426619V    1.001474V   753.7548mV
  33.0928ns   1.411916V    984.254mV   749.4489mV
  38.0393ns   1.398465V   965.0077mV   742.5826mV
  46.2428ns   1.383172V   952.2568mV   734.6133mV
  71.4555ns   1.348759V   942.9982mV   723.8783mV
 104.3354ns   1.321439V    937.183mV    720.559mV
 152.3354ns   1.300265V   932.8562mV   719.8738mV
 232.3354ns   1.286254V   930.1503mV   719.8738mV
 395.4555ns   1.280319V   929.6928mV   719.8738mV
|
[End]
