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
Generated sample with the pulldown_length fault planted: the netlist writer
doubles l of the strong pull-down, the typ column is characterised again with
ngspice and the min and max columns are those of the clean build. Written by:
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
C_comp                  573.9394fF       569.0455fF       575.3512fF
[Temperature Range]     25.0             100.0            -40.0
[Voltage Range]         3.3V             3.0V             5.5V
|
[Pulldown]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V   -97.26211mA    -67.5553mA   -168.6023mA
    -3.1V    -66.1781mA   -58.30102mA   -147.8019mA
   -2.25V   -55.33003mA   -54.17469mA   -133.5651mA
   -1.55V   -44.81011mA   -49.28319mA    -112.414mA
  -1.025V   -35.75171mA   -44.96314mA    -90.0314mA
 -910.0mV   -33.89329mA    -46.4551mA   -84.26486mA
 -805.0mV   -32.70745mA   -48.95611mA   -78.88947mA
 -720.0mV   -32.89491mA   -46.66215mA   -74.58377mA
 -645.0mV   -33.52975mA   -42.77386mA   -71.39475mA
 -580.0mV   -31.28501mA    -38.8331mA   -70.66634mA
 -505.0mV   -27.25932mA   -33.94027mA   -72.27896mA
 -450.0mV   -24.17993mA   -30.26221mA    -67.1692mA
 -165.0mV   -8.640116mA   -11.10593mA   -25.56344mA
  -20.0mV    -1.03446mA   -1.348729mA   -3.160852mA
   50.0mV    2.538561mA    3.299855mA    7.823792mA
  100.0mV    4.990742mA    6.455805mA    15.44712mA
  200.0mV    9.640471mA       12.35mA    30.10581mA
  350.0mV    15.99453mA    20.19652mA      50.672mA
  550.0mV    23.34911mA    28.92631mA    75.56325mA
  750.0mV    29.47282mA    35.81205mA     97.7066mA
     1.0V    35.43206mA    41.89439mA    121.6428mA
     1.3V    40.02042mA     45.8866mA    144.4151mA
     1.6V    42.16601mA    48.05468mA    158.6687mA
     2.2V    43.99519mA    50.67137mA    169.2454mA
   3.905V    46.31721mA    54.00428mA    178.8305mA
    5.45V    45.55814mA    54.46633mA    186.1212mA
   6.085V    47.93174mA    58.01426mA    194.4924mA
   6.645V    53.13581mA    65.69044mA    209.2339mA
    7.15V    61.92062mA    77.48511mA     233.816mA
     7.6V    73.21693mA    93.09094mA    268.5994mA
     8.1V     90.0378mA    117.5119mA    325.6346mA
     8.6V    111.9456mA    150.7356mA    406.0923mA
    9.15V    142.4376mA    199.0551mA    526.0514mA
    9.75V    183.9673mA    267.6872mA    699.2498mA
    10.4V    239.2007mA    362.8944mA      941.58mA
    11.0V    300.1021mA    471.7838mA     1.219634A
|
[Pullup]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    31.94285mA     25.9129mA    46.98932mA
    -3.7V    27.50178mA    22.94158mA    39.68332mA
   -1.95V     21.4454mA    18.77914mA     29.6568mA
    -1.5V    19.81566mA    18.24295mA    26.61261mA
   -1.35V    19.36973mA    18.66306mA    25.55587mA
   -1.25V    19.17535mA    19.65538mA    24.85983mA
   -1.16V    19.14839mA     21.7188mA    24.26092mA
   -1.04V    19.77873mA    25.62487mA    23.56814mA
 -975.0mV    20.82827mA    25.82634mA    23.30656mA
 -895.0mV    23.60734mA    24.17147mA    23.24745mA
 -830.0mV     26.0906mA    22.20584mA    23.67199mA
 -780.0mV    25.97192mA    20.41685mA    24.55822mA
 -720.0mV    24.10484mA    18.31035mA    27.04124mA
 -645.0mV    21.29705mA    16.02748mA    31.51447mA
 -605.0mV    19.81193mA    14.88977mA    31.69526mA
 -530.0mV    17.10718mA    12.83092mA    28.48398mA
 -270.0mV    8.390773mA    6.222179mA    14.38244mA
  -45.0mV     1.36405mA    999.6247uA    2.392597mA
  100.0mV   -2.933171mA   -2.142228mA   -5.231363mA
  250.0mV   -7.023858mA   -5.121519mA   -12.75899mA
  450.0mV   -11.92232mA   -8.672546mA   -22.21531mA
  700.0mV   -17.19581mA   -12.46612mA   -33.13604mA
     1.0V   -22.35365mA   -16.12806mA   -44.98101mA
    1.35V   -26.84485mA   -19.25861mA   -57.15721mA
     1.8V   -30.32447mA   -21.75823mA   -70.34012mA
     2.3V   -32.78377mA    -23.6155mA   -80.66042mA
    3.26V   -36.25834mA   -26.27902mA   -90.08224mA
    4.03V   -38.24892mA   -27.39751mA   -94.89656mA
     6.7V   -38.86409mA   -26.29204mA    -106.548mA
    7.35V   -40.71766mA    -27.1524mA   -110.8683mA
     8.0V   -45.03764mA   -29.85644mA   -120.1832mA
     8.5V   -51.20987mA   -33.28312mA   -133.0495mA
    9.05V   -62.01848mA   -38.85246mA   -155.3847mA
     9.6V   -77.43132mA   -46.81114mA   -188.6789mA
   10.15V   -98.31639mA   -57.68779mA   -235.1089mA
   10.75V   -128.3138mA   -73.48535mA   -302.7728mA
    11.0V    -143.259mA   -81.42427mA   -336.5973mA
|
[GND Clamp]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    -6.160522A    -5.892154A     -6.45151A
    -1.7V    -1.201624A   -958.6385mA    -1.431062A
    -1.2V   -572.6249mA   -348.3079mA   -785.2761mA
  -1.045V   -384.2433mA   -176.6584mA   -588.6313mA
 -970.0mV   -295.7416mA   -103.5998mA   -494.6427mA
 -925.0mV   -243.9475mA   -66.23573mA   -438.7143mA
 -895.0mV   -210.1766mA   -45.60211mA   -401.6734mA
 -875.0mV   -188.1043mA   -34.20371mA   -377.1109mA
 -855.0mV    -166.423mA   -24.93671mA   -352.6697mA
 -840.0mV   -150.4947mA   -19.40212mA   -334.4282mA
 -825.0mV   -134.9125mA   -15.00722mA   -316.2719mA
 -810.0mV   -119.6916mA   -11.61717mA   -298.2095mA
 -795.0mV   -104.8874mA   -9.057409mA    -280.251mA
 -780.0mV   -90.63496mA   -7.143798mA    -262.408mA
 -765.0mV   -77.00853mA   -5.709135mA   -244.6935mA
 -750.0mV   -64.18641mA   -4.618049mA   -227.1031mA
 -730.0mV   -48.46126mA   -3.532435mA    -203.951mA
 -710.0mV   -34.74481mA   -2.727174mA   -181.1063mA
 -695.0mV   -26.02649mA   -2.249039mA   -164.2584mA
 -680.0mV   -18.80281mA   -1.850186mA   -147.6613mA
 -670.0mV   -14.84141mA   -1.619929mA   -136.7645mA
 -660.0mV   -11.54408mA   -1.414004mA     -126.02mA
 -650.0mV   -8.864442mA   -1.229545mA   -115.4463mA
 -640.0mV   -6.734678mA   -1.065029mA   -105.0381mA
 -630.0mV   -5.074266mA   -918.1749uA   -94.90338mA
 -620.0mV   -3.799741mA   -787.7403uA   -84.99131mA
 -610.0mV   -2.832851mA   -672.4567uA     -75.323mA
 -600.0mV   -2.105467mA   -571.1505uA   -66.07369mA
 -585.0mV   -1.343784mA   -442.9398uA   -52.87631mA
 -565.0mV   -734.9488uA    -310.531uA   -37.02298mA
 -550.0mV    -466.291uA   -235.3846uA   -26.79722mA
 -535.0mV   -295.2848uA   -177.0565uA   -18.31473mA
 -525.0mV   -217.4802uA    -145.917uA   -13.73107mA
 -515.0mV   -159.9768uA   -119.9622uA   -10.02042mA
 -510.0mV   -137.1341uA   -108.6838uA   -8.479902mA
 -505.0mV   -117.5088uA   -98.41832uA   -7.135579mA
 -500.0mV   -100.6536uA    -89.0589uA   -5.973669mA
 -495.0mV   -86.18345uA   -80.59941uA   -4.978318mA
 -490.0mV    -73.7668uA   -72.89618uA   -4.132489mA
 -485.0mV   -63.11782uA   -65.90591uA   -3.418809mA
 -475.0mV   -46.17051uA   -53.82043uA   -2.321028mA
 -465.0mV   -33.74686uA   -43.90125uA   -1.562986mA
 -450.0mV   -21.07892uA   -32.28096uA   -854.7367uA
 -430.0mV   -11.27394uA   -21.36636uA   -377.0633uA
 -400.0mV   -4.452134uA   -11.44525uA   -107.1832uA
 -295.0mV   -195.3878nA   -1.238696uA   -953.5324nA
    11.0V    589.1933pA    8.308911nA    693.2803pA
|
[POWER Clamp]
| Voltage       I(typ)       I(min)       I(max)
    -5.5V    3.570585A    3.353716A    3.761453A
    -2.0V   816.3531mA   628.4994mA   984.3018mA
    -1.5V   435.5451mA   262.2844mA   595.5368mA
    -1.3V   287.9057mA    128.729mA   442.3228mA
   -1.25V   251.8586mA   98.56386mA    404.374mA
   -1.18V   202.2938mA   60.54269mA   351.5719mA
  -1.135V   171.1795mA   39.96315mA   317.8716mA
  -1.105V   150.8603mA   28.62818mA   295.5322mA
   -1.08V   134.2433mA   20.84869mA   277.0057mA
   -1.06V    121.214mA   15.79389mA   262.2501mA
   -1.04V   108.4307mA   11.75588mA   247.5569mA
  -1.025V   99.04841mA   9.344512mA   236.5873mA
   -1.01V    89.8745mA   7.401643mA   225.6563mA
 -995.0mV   80.89807mA    5.86223mA   214.7775mA
 -980.0mV   72.18774mA   4.658753mA   203.9473mA
 -965.0mV   63.77003mA   3.726971mA   193.1696mA
 -945.0mV    53.0763mA   2.809701mA   178.9036mA
 -920.0mV   40.73938mA   2.034984mA   161.2383mA
 -890.0mV   27.87357mA     1.4543mA   140.3583mA
 -870.0mV   20.67773mA   1.200744mA     126.66mA
 -850.0mV   14.75186mA   1.017652mA   113.1788mA
 -835.0mV   11.16929mA   914.6898uA   103.2348mA
 -820.0mV   8.299427mA   834.7803uA   93.45741mA
 -805.0mV   6.076856mA   773.3954uA   83.87283mA
 -795.0mV    4.90893mA   740.0237uA   77.60569mA
 -780.0mV   3.548565mA   698.9881uA   68.41688mA
 -765.0mV   2.562993mA   661.3329uA   59.52309mA
 -745.0mV   1.668412mA   606.0638uA   48.22162mA
 -720.0mV   986.5831uA   522.3723uA   35.23448mA
 -695.0mV   589.1569uA   428.9132uA    23.9211mA
 -675.0mV   390.8611uA   354.5738uA   16.41482mA
 -660.0mV   286.8692uA   302.0785uA   11.83588mA
 -650.0mV   233.0322uA   269.6346uA       9.31mA
 -640.0mV    188.967uA   239.0524uA   7.198848mA
 -630.0mV   152.9191uA   210.7316uA    5.47814mA
 -620.0mV   123.4641uA    184.751uA   4.109208mA
 -610.0mV   99.43639uA   161.1261uA   3.044068mA
 -600.0mV   79.87666uA   139.8197uA   2.231276mA
 -585.0mV   57.21729uA   112.0243uA   1.378056mA
 -570.0mV   40.72932uA   88.86455uA   838.7734uA
 -545.0mV    22.7834uA   59.20568uA   358.7875uA
 -505.0mV   8.649325uA   29.53869uA   89.25231uA
 -325.0mV   62.18539nA   738.4812nA   134.0254nA
    11.0V         0.0A         0.0A         0.0A
|
[Ramp]
| variable  typ                  min                  max
dV/dt_r     907.5044m/1.960078n  664.3777m/2.223236n  2.171654/8.61566n
dV/dt_f     1.200372/62.28616n   1.22859/11.45486n    2.863017/6.184278n
R_load = 50.0Ohm
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|      Time        V(typ)        V(min)        V(max)
       0.0s    148.1832nV    144.7111nV    138.5889nV
    462.4ps   -98.56065uV   -15.56209uV   -15.81834mV
    686.5ps    -1.45023mV   -70.36056uV   -72.23405mV
    731.2ps   -15.60155mV     7.60424uV   -97.71727mV
    800.0ps   -29.60656mV    572.9518uV   -26.90799mV
    831.9ps    -32.6173mV    1.133245mV     10.5696mV
    919.2ps   -40.60964mV    1.267147mV    400.2418mV
    993.5ps   -46.49865mV   -6.420326mV    491.4173mV
   1.2814ns   -64.40992mV   -19.56655mV    529.1112mV
   1.4195ns   -48.49165mV   -28.66799mV    730.4574mV
   1.4778ns   -17.07573mV   -36.49942mV    854.2406mV
   1.5746ns    124.7088mV   -33.39447mV     1.100244V
   1.6421ns    204.3402mV   -16.68712mV     1.274736V
   1.7398ns    245.8781mV   -3.505704mV      1.51564V
   1.8675ns    259.9058mV    605.7759uV      1.77108V
   1.9851ns    256.8694mV   -4.625769mV     1.864089V
   2.0556ns    254.7365mV    4.886795mV     1.876678V
   2.1674ns    262.2885mV     83.4058mV     1.891392V
   2.2881ns    338.0767mV    159.8552mV     1.908213V
   2.4214ns    457.4324mV    192.3246mV      1.92792V
   2.7172ns    759.2369mV    203.4498mV     1.973011V
   2.9384ns    933.5956mV    199.8116mV     2.006616V
    3.066ns      1.01178V      209.71mV     2.025923V
   3.2934ns     1.101882V    289.7337mV     2.060155V
   3.6213ns     1.171745V    453.4549mV     2.109048V
   3.9341ns     1.198396V    601.9061mV     2.155195V
   4.2681ns     1.212171V    721.5585mV     2.203809V
   4.6046ns     1.220469V    798.5301mV     2.252044V
   5.0288ns     1.227559V    858.5796mV     2.311662V
   5.7301ns     1.237495V    911.0406mV     2.407321V
   6.7609ns     1.249903V    942.7842mV     2.540539V
    9.772ns      1.28091V    963.5817mV     2.861444V
  12.5889ns     1.307039V    974.5641mV     3.108826V
  16.5864ns     1.340082V    987.4043mV      3.32728V
  21.9122ns      1.37734V     1.002767V     3.473152V
  31.7895ns     1.427546V     1.026834V     3.573352V
  53.6495ns     1.483514V     1.063531V      3.61464V
 101.6495ns     1.509756V      1.09634V      3.61934V
 261.3346ns     1.512416V      1.10713V     3.619396V
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|     Time      V(typ)       V(min)       V(max)
      0.0s   1.299333V   952.3384mV   728.3055mV
   490.5ps   1.299881V   952.2907mV   737.2557mV
   543.3ps   1.300595V   952.4283mV   897.8953mV
   571.7ps    1.30035V   952.5132mV    1.133566V
   596.0ps   1.299286V    952.588mV    1.493762V
   619.5ps   1.297185V   952.6717mV    2.025447V
   664.7ps   1.281974V   952.9676mV    3.257379V
   705.8ps   1.268709V   953.3684mV    4.395502V
   723.6ps   1.273157V   953.5415mV    4.772271V
   744.3ps   1.291653V   953.6106mV    4.994502V
   784.0ps   1.364545V   953.0292mV    5.185026V
   827.9ps   1.504604V   950.1215mV    5.271727V
   921.1ps   1.961122V   927.9695mV    5.427696V
   998.2ps   2.314068V   937.6233mV    5.471309V
  1.0637ns   2.599615V    1.028624V    5.483568V
  1.1183ns   2.812105V      1.1666V    5.486248V
  1.1884ns   3.027306V    1.440561V    5.485529V
  1.2562ns   3.163013V    1.722903V    5.479636V
  1.3559ns   3.242773V    2.207899V     5.47749V
   1.449ns    3.27086V    2.661946V    5.477639V
  1.4951ns   3.278559V    2.823825V    5.478733V
  1.5377ns   3.285086V    2.892144V    5.480174V
  1.7277ns   3.296804V     2.97785V    5.486038V
  2.0021ns   3.292128V    2.992333V    5.497533V
 12.7495ns   3.299929V    2.999963V    5.499302V
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|    Time       V(typ)       V(min)       V(max)
     0.0s    1.512534V    1.107341V    3.619428V
  409.8ps    1.511147V    1.107529V    3.639427V
  470.7ps    1.509588V    1.107733V    3.629727V
  494.1ps     1.50962V    1.107572V    3.558305V
  513.5ps    1.510385V    1.107311V    3.398693V
  540.0ps    1.512778V    1.106791V    3.017027V
  566.2ps    1.516602V    1.106199V    2.517774V
  617.0ps    1.531565V    1.105245V    1.395221V
  646.3ps    1.546907V    1.104854V   880.9918mV
  672.1ps     1.55996V    1.104725V   557.3299mV
  699.5ps    1.563427V    1.105103V   336.0899mV
  738.2ps    1.534929V    1.106835V    183.575mV
  765.9ps    1.477959V    1.109051V    134.465mV
  802.6ps    1.345483V    1.113673V   104.5742mV
  843.0ps    1.141838V    1.122397V   75.13361mV
  935.1ps   568.1046mV     1.15037V   31.05001mV
  974.5ps   370.1667mV    1.144905V   19.50381mV
 1.0139ns   217.5717mV    1.116528V     12.645mV
 1.0511ns   125.6346mV    1.060278V   12.30992mV
 1.0968ns   66.42722mV    951.041mV   12.93349mV
 1.1456ns   39.06426mV   791.3757mV   16.08469mV
 1.2465ns   13.49374mV   421.0362mV   12.52969mV
 1.2963ns   7.360487mV   276.2631mV   10.77444mV
 1.3486ns   3.890381mV    157.867mV   9.388578mV
 1.3991ns   4.976274mV   82.82221mV   8.420435mV
 1.4545ns   7.957727mV   40.91849mV   7.883045mV
 1.5856ns   3.202518mV   11.79639mV   7.418638mV
 1.9444ns   1.457147mV   2.698411mV   5.786914mV
 3.7027ns    3.95026mV   3.056283mV   1.025695mV
 11.214ns   440.0298uV   409.7948uV   682.2122uV
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|      Time      V(typ)       V(min)       V(max)
       0.0s        3.3V    2.999999V         5.5V
    449.9ps   3.300135V    3.000017V    5.518768V
    627.2ps   3.295697V    3.000103V    5.601954V
    830.1ps   3.338877V    2.997297V    5.488389V
    947.0ps    3.35213V    3.002426V    5.120873V
   1.0494ns   3.348605V    3.021391V    5.030172V
   1.2104ns   3.311118V    3.037605V     4.98047V
   1.4645ns   3.296274V    3.029093V    4.557189V
    1.678ns   3.123837V    3.005114V    4.243858V
   1.8653ns   3.069919V         3.0V    4.014839V
   2.0397ns   3.061263V    2.991267V    3.866225V
   2.3321ns   3.056165V    2.866809V    3.731272V
   2.6854ns    2.97071V    2.827907V     3.52942V
   3.0673ns   2.864218V    2.813025V    3.238744V
   3.5436ns   2.788138V    2.613859V    2.856099V
   3.9123ns   2.761633V    2.516441V    2.585221V
   4.3808ns   2.746766V    2.462856V     2.30552V
   4.9857ns   2.732798V    2.442398V    2.092901V
   5.8031ns   2.693967V    2.404467V    1.959291V
   6.7631ns    2.61409V    2.274292V    1.812153V
   9.1395ns   2.352314V    1.833892V    1.491535V
  10.5389ns   2.296859V    1.598314V    1.341737V
  11.7545ns   2.277528V    1.447761V    1.236844V
  12.9941ns   2.260765V    1.388468V    1.150782V
  17.4763ns   2.201918V    1.336898V   953.3144mV
  27.2414ns   2.079298V    1.249875V   813.2916mV
  47.8664ns   1.852062V    1.127132V   745.5926mV
  71.8664ns    1.65062V    1.050414V   731.5947mV
  98.8473ns   1.503307V    1.005727V   728.8493mV
 134.8473ns   1.400205V   976.9847mV   728.3601mV
 195.8664ns   1.332672V   959.3524mV   728.3396mV
 357.6649ns   1.301487V   952.8032mV   728.3396mV
 437.6649ns   1.299915V   952.8032mV   728.3396mV
|
[End]
