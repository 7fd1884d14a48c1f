[IBIS Ver]              5.1
[File Name]             handed_pulldown_length.ibs
[File Rev]              0.1
[Source]                ngspice runs of the sky130 kit netlist
of sky130_fd_io__top_gpiov2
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
C_comp                  1.946907pF       1.876372pF       1.992154pF
[Temperature Range]     25.0             100.0            -40.0
[Voltage Range]         3.3V             3.0V             5.5V
|
[Pulldown]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    -99.6037mA   -68.93978mA   -174.4823mA
    -3.3V   -70.08714mA    -60.0337mA   -155.8041mA
    -2.3V   -57.29726mA   -54.63998mA   -140.7696mA
   -1.55V   -45.96166mA   -48.54641mA   -119.6591mA
  -1.005V   -36.80308mA    -41.3784mA   -101.5098mA
 -915.0mV   -35.69598mA   -40.15824mA   -103.7693mA
 -825.0mV   -35.68081mA   -39.14375mA   -113.5112mA
 -760.0mV   -36.93771mA   -38.68062mA   -109.5324mA
 -700.0mV    -37.1353mA   -38.74996mA   -102.5912mA
 -605.0mV   -33.03124mA   -38.89836mA   -90.21498mA
 -530.0mV   -28.89388mA   -35.77582mA   -79.60671mA
 -165.0mV   -8.703206mA   -11.24925mA   -25.74225mA
  -20.0mV     -1.0418mA   -1.365254mA   -3.180602mA
   50.0mV    2.557124mA    3.341837mA    7.873257mA
  100.0mV    5.028464mA    6.541577mA    15.55058mA
  200.0mV     9.71813mA    12.52797mA    30.32988mA
  350.0mV    16.13559mA    20.52166mA    51.10522mA
  550.0mV    23.57993mA    29.45847mA    76.32029mA
  750.0mV    29.79833mA    36.56093mA    98.83234mA
     1.0V    35.88414mA    42.94038mA    123.3009mA
     1.3V    40.64079mA    47.22934mA    146.9412mA
    1.65V    43.13786mA    49.83996mA    164.1315mA
    2.25V    44.91209mA    52.47924mA    174.6708mA
    3.93V    47.28856mA     55.8508mA    184.3508mA
     5.4V    46.98831mA    56.10285mA    191.1742mA
    6.05V    49.18328mA    59.46025mA    199.1922mA
    6.62V    54.22534mA    67.10508mA    214.4052mA
     7.1V    61.82928mA    78.08655mA    236.9316mA
     7.6V    74.19288mA    95.39189mA    274.8014mA
     8.1V    91.15714mA    120.2774mA    332.0681mA
     8.6V    113.2954mA    154.2001mA    413.1124mA
    9.15V    144.1916mA     203.618mA    534.2954mA
    9.75V    186.2332mA    273.9094mA    709.6259mA
    10.4V    242.2017mA    371.5333mA    955.3078mA
    11.0V    304.0023mA    483.2868mA     1.238112A
|
[Pullup]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    32.62061mA    25.69934mA    49.97995mA
   -3.85V    29.13051mA    22.45412mA    44.52657mA
   -1.65V     22.3009mA     16.6604mA    34.35602mA
    -1.4V    22.12824mA    16.09196mA    34.75915mA
    -1.3V    22.55223mA    16.04203mA    36.61804mA
   -1.25V    23.05635mA    16.09925mA      38.847mA
  -1.185V    24.29021mA    16.31848mA    44.74144mA
  -1.115V    26.95452mA    16.85363mA    53.96404mA
   -1.07V    29.57581mA    17.46152mA    56.38268mA
   -1.01V    32.53387mA    18.72701mA    55.06077mA
 -955.0mV    32.72928mA    20.21389mA    52.50213mA
 -890.0mV    30.91048mA    21.43725mA    49.14199mA
 -830.0mV    28.53781mA    20.97324mA    45.84749mA
 -655.0mV    21.01781mA    15.80448mA    35.10829mA
 -410.0mV    12.53985mA    9.345028mA    21.49239mA
 -175.0mV    5.194938mA    3.824575mA    9.126398mA
   50.0mV   -1.435124mA   -1.045619mA   -2.586268mA
  200.0mV   -5.486821mA   -3.991167mA   -10.07911mA
  350.0mV   -9.169971mA    -6.65845mA   -17.18214mA
  550.0mV   -13.53324mA   -9.800605mA   -26.06645mA
  800.0mV    -18.1544mA   -13.09685mA   -36.26711mA
     1.1V   -22.55587mA   -16.18574mA    -47.2475mA
    1.45V   -26.12704mA   -18.67808mA   -58.41981mA
    1.95V   -29.07928mA   -20.85034mA   -71.18123mA
     2.5V   -31.32922mA    -22.5599mA   -79.04335mA
   3.655V    -34.9141mA   -25.03161mA   -87.56655mA
    4.43V    -35.8813mA   -24.80043mA   -91.62122mA
     6.6V   -35.72425mA   -23.55649mA    -101.197mA
     7.4V   -37.85665mA   -25.25501mA   -106.7855mA
     8.0V   -41.89945mA   -27.82092mA   -116.0394mA
    8.55V   -49.08341mA   -31.58443mA   -131.0199mA
     9.1V   -59.96577mA     -37.173mA   -154.6732mA
    9.65V   -75.28734mA   -45.07628mA   -189.2925mA
   10.25V   -98.03396mA   -56.91637mA   -241.9123mA
   10.85V   -128.0421mA   -72.71468mA   -312.0262mA
    11.0V   -136.7849mA   -77.35138mA   -332.4722mA
|
[GND Clamp]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    -6.065418A    -6.173779A    -6.036312A
   -1.55V   -919.7394mA    -1.038057A   -833.2833mA
    -1.1V   -363.6946mA   -482.2528mA   -270.3948mA
 -980.0mV   -224.4407mA   -340.8875mA   -133.0203mA
 -925.0mV   -164.0391mA   -278.1882mA   -77.16499mA
 -895.0mV   -132.6397mA   -244.7764mA   -50.93441mA
 -875.0mV    -112.581mA   -222.8818mA   -36.16892mA
 -860.0mV   -98.04902mA    -206.692mA   -26.98835mA
 -845.0mV   -84.12156mA   -190.7264mA   -19.68252mA
 -835.0mV   -75.21493mA   -180.2209mA   -15.88337mA
 -825.0mV   -66.65191mA   -169.8369mA   -12.88691mA
 -815.0mV   -58.53167mA    -159.585mA   -10.59004mA
 -805.0mV   -50.80043mA   -149.4773mA   -8.859707mA
 -795.0mV   -43.55838mA   -139.5269mA   -7.558192mA
 -780.0mV   -33.72892mA   -124.9293mA   -6.149063mA
 -765.0mV   -25.28772mA   -110.7773mA   -5.130458mA
 -750.0mV   -18.35108mA   -97.17125mA   -4.321586mA
 -740.0mV   -14.57602mA   -88.36987mA   -3.850998mA
 -730.0mV   -11.45213mA   -79.89093mA   -3.418302mA
 -720.0mV   -8.926389mA   -71.73081mA   -3.016246mA
 -710.0mV    -6.92612mA   -63.92108mA   -2.641327mA
 -700.0mV   -5.368352mA   -56.54651mA   -2.292245mA
 -690.0mV   -4.169497mA   -49.54368mA   -1.968952mA
 -680.0mV   -3.252892mA   -42.99375mA   -1.672038mA
 -665.0mV   -2.267401mA   -34.09003mA   -1.277908mA
 -650.0mV   -1.603658mA   -26.37159mA   -947.1503uA
 -635.0mV   -1.147909mA   -19.88965mA   -679.8744uA
 -620.0mV   -827.4906uA   -14.63451mA   -472.9607uA
 -610.0mV   -665.9555uA   -11.77652mA   -365.4213uA
 -600.0mV   -535.3285uA   -9.390921mA   -279.1704uA
 -590.0mV   -429.1744uA   -7.429344mA   -211.2287uA
 -580.0mV   -342.7279uA   -5.838224mA   -158.5495uA
 -570.0mV   -272.3807uA   -4.562839mA   -118.2424uA
 -560.0mV   -215.3204uA   -3.550725mA   -87.72847uA
 -545.0mV   -149.7991uA   -2.423234mA   -55.64429uA
 -530.0mV   -103.0481uA   -1.646266mA   -35.04672uA
 -510.0mV    -61.7404uA   -979.7237uA   -18.76095uA
 -485.0mV   -32.14911uA   -511.2913uA   -8.497921uA
 -445.0mV   -11.24233uA   -180.7915uA   -2.349469uA
 -345.0mV   -813.6123nA   -13.51262uA   -94.32497nA
    11.0V    686.4041pA    12.51804nA    796.0206pA
|
[POWER Clamp]
| Voltage       I(typ)       I(min)       I(max)
    -5.5V    3.420062A    3.456754A    3.401554A
   -1.85V   556.0829mA   616.1097mA   515.2516mA
    -1.4V   223.1708mA   286.1223mA    178.603mA
    -1.3V   153.9868mA   216.6003mA   109.5672mA
   -1.25V   120.9828mA   182.8964mA   77.43885mA
   -1.19V    83.6593mA   143.7756mA   42.99556mA
   -1.16V   66.34561mA   124.9273mA   28.68394mA
   -1.14V    55.5088mA   112.6932mA   20.70723mA
  -1.125V   47.82745mA   103.7187mA   15.72929mA
   -1.11V   40.59568mA   94.93816mA    11.6817mA
    -1.1V   36.08548mA   89.21438mA   9.498777mA
   -1.09V   31.79527mA   83.57106mA   7.703595mA
   -1.08V   27.77383mA   78.05041mA   6.258317mA
   -1.07V   24.04071mA    72.6497mA    5.11504mA
   -1.06V   20.61335mA   67.37835mA   4.221886mA
  -1.045V   16.07427mA   59.73631mA   3.242747mA
   -1.03V   12.27515mA   52.44585mA   2.570826mA
  -1.015V   9.201382mA   45.54788mA   2.099909mA
    -1.0V   6.793598mA   39.10956mA   1.758101mA
 -990.0mV   5.527126mA   35.04199mA     1.5784mA
 -980.0mV   4.484649mA    31.2537mA   1.426182mA
 -965.0mV   3.280032mA   25.97882mA   1.235635mA
 -950.0mV   2.415162mA   21.26452mA    1.07788mA
 -930.0mV   1.639056mA   15.91241mA   903.4842uA
 -910.0mV   1.149281mA   11.59562mA   759.2137uA
 -895.0mV   902.8241uA   9.005415mA   666.4783uA
 -880.0mV   724.9679uA   6.916865mA   584.8681uA
 -865.0mV   594.6089uA   5.267645mA    513.007uA
 -850.0mV   497.3404uA    3.98947mA   449.7875uA
 -835.0mV   423.3841uA   3.014713mA   394.2311uA
 -815.0mV   349.7681uA   2.080918mA   330.3332uA
 -790.0mV   283.0474uA   1.331963mA   262.5517uA
 -755.0mV   208.6595uA   750.5757uA   177.8757uA
 -700.0mV   103.8611uA   325.5259uA   71.33524uA
 -595.0mV   13.73859uA   58.32378uA   5.401481uA
  950.0mV         0.0A         0.0A         0.0A
    11.0V         0.0A         0.0A         0.0A
|
[Ramp]
| variable  typ                  min                  max
dV/dt_r     860.2004m/2.209399n  626.1496m/3.026192n  2.132689/13.16927n
dV/dt_f     1.212192/15.61852n   1.242515/13.28825n   2.868109/4.397116n
R_load = 50.0Ohm
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|      Time        V(typ)        V(min)        V(max)
       0.0s    295.5018uV    261.6143uV    282.1199uV
    702.5ps   -115.1248uV   -7.741555uV   -19.20454mV
   1.0385ns   -6.144127mV   -69.82513uV   -74.11685mV
   1.2572ns   -28.30864mV    830.6137uV    9.293785mV
    1.351ns   -34.72554mV    734.7384uV     219.722mV
   1.4352ns   -39.55728mV   -2.044535mV    389.7135mV
   1.5671ns   -41.39591mV   -7.855998mV    479.5782mV
   1.9135ns   -51.62697mV   -17.54196mV    505.8176mV
   2.0892ns   -20.98919mV   -20.97309mV    561.5307mV
   2.2784ns    335.2274uV   -29.63606mV     735.733mV
   2.3936ns    72.15196mV   -24.14737mV    889.6279mV
     2.56ns    188.1267mV   -10.25837mV     1.141271V
   2.7247ns    235.9954mV   -2.758202mV     1.391037V
   2.9729ns    250.8045mV   -411.4591uV     1.715156V
    3.181ns    249.9591mV   -2.108167mV     1.841523V
   3.3181ns     249.388mV    31.24683mV     1.865113V
   3.5021ns    269.3912mV    107.5067mV     1.882954V
   3.6954ns    339.2325mV     163.964mV     1.901078V
   3.9612ns    488.1962mV    190.8509mV      1.92687V
   4.4212ns    768.2204mV    195.8318mV     1.972043V
   4.7357ns    918.7088mV    194.9529mV     2.002659V
   4.9734ns     1.006354V    204.4971mV     2.025602V
    5.286ns     1.083758V    260.7712mV     2.055524V
   5.7067ns     1.142155V    379.4478mV     2.095389V
   6.3253ns     1.170176V    566.5005mV     2.153101V
    6.851ns      1.17909V    688.1811mV     2.201217V
   7.3422ns     1.183978V    768.6372mV     2.245298V
   8.0195ns     1.189708V    833.7256mV     2.304696V
   9.0388ns     1.197542V    884.1288mV     2.391276V
  10.5762ns     1.208274V    914.5222mV     2.514465V
  14.5629ns     1.232817V    931.6247mV     2.774939V
  17.6913ns      1.25023V    938.7264mV     2.965989V
  23.7429ns     1.280289V    949.7691mV     3.205519V
  32.1717ns      1.31496V    962.7864mV     3.385336V
  44.2021ns     1.352282V    978.4638mV     3.491248V
  76.2021ns     1.404796V     1.007581V     3.548528V
 147.3113ns     1.430848V     1.034326V     3.554396V
 339.9601ns     1.433511V     1.043321V     3.554426V
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|     Time      V(typ)       V(min)       V(max)
      0.0s   1.279973V    929.436mV     720.13mV
   712.5ps    1.27961V    928.956mV    735.205mV
   778.6ps    1.27995V   928.9619mV   854.4585mV
   825.8ps   1.279975V   928.9922mV    1.075388V
   864.2ps   1.279363V   929.0213mV    1.422112V
   910.2ps   1.276773V   929.0642mV    2.051458V
  1.0279ns   1.261772V   929.3191mV    4.023041V
  1.0635ns   1.268205V   929.4466mV    4.440843V
  1.1121ns   1.300086V   929.5887mV    4.792209V
  1.1772ns     1.3892V   929.1271mV    5.049376V
  1.2562ns   1.566144V   926.1636mV    5.229853V
  1.3596ns   1.896096V   915.6688mV    5.381145V
  1.4992ns   2.370613V   929.5562mV    5.459334V
   1.606ns   2.699687V     1.01686V    5.477064V
  1.7012ns   2.941421V    1.169401V    5.482199V
  1.7865ns   3.092219V    1.370792V    5.484671V
  1.8949ns   3.190786V    1.679054V      5.4839V
  2.0771ns   3.263026V    2.245169V    5.480517V
  2.2042ns   3.275769V    2.616285V    5.481201V
   2.282ns   3.280397V    2.777148V     5.48177V
  2.3669ns   3.286187V    2.865481V    5.482977V
  2.5648ns   3.294227V    2.950717V    5.486483V
  2.9378ns   3.296536V    2.992111V    5.492454V
 10.4204ns   3.299925V    2.999855V    5.499429V
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|     Time       V(typ)       V(min)       V(max)
      0.0s    1.433293V    1.043279V    3.553975V
   604.2ps    1.435423V    1.045349V    3.577337V
   670.4ps    1.434634V    1.045381V    3.547737V
   710.7ps    1.434303V    1.045427V    3.425207V
   752.1ps    1.434612V     1.04544V    3.163547V
   802.7ps    1.436682V    1.045324V     2.70183V
   927.1ps    1.456249V    1.044457V    1.287633V
   971.5ps    1.467191V    1.044148V   883.5853mV
  1.0166ns    1.468206V    1.043979V    597.594mV
  1.0747ns    1.435141V    1.044411V   374.7787mV
   1.131ns     1.34849V    1.045935V   248.8494mV
  1.1958ns    1.192127V    1.049701V   166.0712mV
  1.2828ns   914.8301mV    1.060329V   109.0131mV
  1.3997ns   523.4904mV    1.073256V    49.9554mV
  1.4754ns   319.2741mV    1.052703V   30.84051mV
  1.5379ns   198.1859mV    1.003518V   20.97722mV
  1.6081ns   118.6577mV   911.5407mV   17.50081mV
  1.6994ns   65.71508mV   749.9165mV   17.73793mV
  1.8736ns   25.21361mV   404.8145mV    12.7294mV
  1.9622ns   16.20205mV   261.0923mV    11.3818mV
  2.0485ns   10.70147mV   153.5369mV   10.03219mV
  2.1227ns   8.267752mV   93.59385mV   9.211576mV
  2.2325ns   7.571065mV   48.83433mV   8.347542mV
  2.4607ns   6.445667mV   17.42326mV   7.039017mV
  3.1069ns   2.739701mV    3.55728mV   3.083809mV
 23.1422ns   626.0442uV   155.6303uV   813.9708uV
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|      Time      V(typ)       V(min)       V(max)
       0.0s    3.29952V    2.999578V    5.499478V
    653.6ps   3.300115V    2.999995V    5.521626V
   1.0097ns   3.303911V    2.999944V    5.576042V
   1.3509ns   3.337641V    2.999398V    5.468073V
   1.6759ns   3.325224V    3.024616V    5.099204V
   1.9381ns   3.305927V    3.030625V    4.862272V
     2.45ns   3.292328V    3.008956V    4.324121V
   3.0844ns    3.11094V    3.001151V    3.839382V
   3.5139ns   3.067601V     2.98581V    3.534937V
   4.1241ns   2.994372V    2.884446V    3.138129V
   5.0591ns   2.843823V    2.807729V    2.561433V
   6.0153ns   2.765488V    2.613121V    1.998696V
   6.8608ns   2.737157V     2.49938V    1.562186V
   7.7695ns   2.706103V    2.444111V    1.225218V
   8.8383ns   2.651328V    2.393264V   992.5745mV
  10.6799ns   2.516899V    2.232141V   852.4411mV
  16.1789ns   1.997981V    1.623209V   797.5817mV
  19.0456ns   1.766443V    1.372446V   785.1398mV
  21.6002ns   1.618718V    1.215966V   776.1026mV
  24.9916ns   1.510648V    1.092808V   766.1531mV
  30.4342ns   1.429069V    1.002976V   754.0321mV
  42.3394ns   1.391771V   956.4594mV   737.9701mV
 107.9856ns   1.319787V   936.7233mV   720.4264mV
 268.3354ns   1.283706V   929.6928mV   719.8738mV
 395.9856ns   1.280333V   929.6928mV   719.8738mV
|
[End]
