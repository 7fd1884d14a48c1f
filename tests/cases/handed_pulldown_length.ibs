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
C_comp                  1.948562pF       1.876463pF       1.994787pF
[Temperature Range]     25.0             100.0            -40.0
[Voltage Range]         3.3V             3.0V             5.5V
|
[Pulldown]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V   -99.56745mA   -68.91627mA   -174.2685mA
    -3.3V   -70.06863mA   -60.01389mA   -155.7089mA
    -2.3V    -57.2819mA   -54.62233mA   -140.8346mA
   -1.55V   -45.94998mA   -48.53014mA   -119.7771mA
  -1.005V   -36.79558mA   -41.36648mA   -101.6071mA
 -915.0mV   -35.68918mA   -40.14823mA   -103.8677mA
 -825.0mV   -35.62666mA   -39.13596mA   -113.6223mA
 -760.0mV   -36.93432mA   -38.67527mA   -109.6407mA
 -700.0mV   -37.13251mA   -38.74451mA     -102.69mA
 -605.0mV   -33.02935mA   -38.89542mA   -90.29916mA
 -530.0mV    -28.8922mA    -35.7742mA    -79.6832mA
 -165.0mV   -8.702604mA   -11.24919mA   -25.77118mA
  -20.0mV   -1.041818mA   -1.365284mA   -3.183861mA
   50.0mV    2.556742mA    3.341431mA    7.881191mA
  100.0mV    5.028272mA    6.541846mA    15.56678mA
  200.0mV    9.718315mA     12.5299mA    30.38201mA
  350.0mV    16.13632mA    20.52673mA    51.14904mA
  550.0mV    23.58134mA    29.46872mA    76.37153mA
  750.0mV    29.80031mA    36.57747mA    98.87906mA
     1.0V    35.88662mA    42.96798mA    123.3233mA
     1.3V    40.64338mA    47.27289mA    146.8844mA
     1.6V     42.9073mA    49.59818mA    162.2333mA
    2.15V    44.68284mA     52.1901mA    173.2099mA
    3.83V    47.22336mA    55.90412mA    183.4367mA
    5.45V    47.05565mA    56.28606mA    191.0936mA
   6.085V    49.39519mA    59.78212mA     199.534mA
   6.655V    54.65422mA    67.59945mA    215.6796mA
    7.15V    62.86021mA    79.19075mA    240.4153mA
    7.65V    75.65952mA    96.95385mA    280.7012mA
    8.15V     93.1402mA    122.3133mA    341.0634mA
    8.65V    115.8164mA    156.7404mA    425.9398mA
     9.2V    147.3184mA    206.7213mA    552.0177mA
     9.8V    190.1006mA    277.6034mA    733.4527mA
   10.45V    246.9491mA    375.8005mA    986.6887mA
    11.0V    303.9602mA    477.8098mA     1.250557A
|
[Pullup]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    32.61625mA    25.47383mA     50.3125mA
    -3.8V    28.98516mA    22.34451mA    44.38721mA
   -1.65V    22.29939mA    16.81378mA     34.3349mA
    -1.4V    22.12459mA    16.27616mA    34.74605mA
    -1.3V      22.552mA    16.22637mA    36.60353mA
   -1.25V    23.05698mA    16.28926mA    38.83508mA
  -1.185V     24.2915mA    16.48059mA    44.73091mA
  -1.115V    26.95679mA     17.0173mA    53.93855mA
   -1.07V    29.57461mA    17.62861mA     56.3586mA
   -1.01V     32.5261mA    18.90129mA    55.03968mA
 -955.0mV    32.72577mA    20.42454mA    52.48382mA
 -890.0mV    30.90912mA    21.61528mA    49.12651mA
 -830.0mV    28.53724mA    21.12566mA    45.83505mA
 -655.0mV    21.01728mA    15.87207mA    35.05923mA
 -415.0mV    12.70181mA    9.495012mA    21.75662mA
 -180.0mV    5.346231mA    3.945641mA    9.393126mA
     0.0V   -75.49516pA   -390.7985pA   -26.64535pA
  150.0mV   -4.177572mA   -3.046015mA   -7.630513mA
  300.0mV   -7.981791mA   -5.811775mA   -14.86251mA
  500.0mV   -12.49889mA   -9.080519mA   -23.90465mA
  750.0mV   -17.30082mA   -12.52716mA   -34.28169mA
    1.05V   -21.90521mA   -15.78451mA   -45.44642mA
     1.4V   -25.72162mA    -18.4564mA   -56.80078mA
     1.9V   -28.84053mA   -20.73935mA    -69.8387mA
    2.45V   -31.14552mA   -22.47398mA   -77.92394mA
   3.645V    -34.8878mA    -25.0263mA   -86.74237mA
    4.42V   -35.87755mA   -24.75953mA   -90.78478mA
   6.505V   -35.61995mA    -23.5556mA    -99.7456mA
     7.2V   -37.04742mA   -25.14679mA   -102.9103mA
    7.85V   -40.58217mA   -28.45374mA   -109.0185mA
    8.35V   -46.05587mA   -32.66649mA    -117.422mA
     8.9V   -55.51562mA   -39.59379mA   -132.1262mA
    9.45V   -69.11612mA    -49.5711mA   -154.3294mA
    10.0V   -87.68255mA   -63.26652mA   -185.7732mA
    10.6V   -114.5331mA   -83.19967mA   -232.4217mA
    11.0V   -136.7069mA   -99.75357mA   -271.4739mA
|
[GND Clamp]
| Voltage        I(typ)        I(min)        I(max)
    -5.5V    -6.064617A     -6.17304A    -6.035201A
   -1.55V   -919.6246mA    -1.037946A   -833.1049mA
    -1.1V   -363.6543mA   -482.2044mA   -270.3328mA
 -980.0mV   -224.4236mA   -340.8545mA   -132.9677mA
 -925.0mV   -164.0346mA   -278.1698mA   -77.11779mA
 -895.0mV   -132.6439mA   -244.7631mA   -50.90454mA
 -875.0mV   -112.5648mA    -222.872mA   -36.14271mA
 -860.0mV   -98.06576mA   -206.6851mA   -26.96433mA
 -845.0mV    -84.1465mA   -190.7225mA   -19.65984mA
 -835.0mV   -75.24321mA    -180.219mA     -15.861mA
 -825.0mV   -66.68541mA   -169.8372mA   -12.86452mA
 -815.0mV   -58.52492mA   -159.5876mA   -10.56747mA
 -805.0mV   -50.78508mA   -149.4822mA   -8.837033mA
 -795.0mV   -43.54252mA   -139.5344mA   -7.535652mA
 -780.0mV   -33.71237mA   -124.9409mA   -6.127294mA
 -765.0mV   -25.27851mA   -110.7932mA   -5.110088mA
 -750.0mV    -18.3555mA   -97.15932mA   -4.301571mA
 -740.0mV   -14.58039mA   -88.39413mA   -3.832739mA
 -730.0mV   -11.45626mA   -79.91885mA   -3.401687mA
 -720.0mV   -8.930097mA   -71.76257mA   -3.001196mA
 -710.0mV   -6.929282mA   -63.95673mA   -2.627776mA
 -700.0mV   -5.370936mA   -56.53473mA   -2.280132mA
 -690.0mV   -4.171544mA   -49.53125mA   -1.958213mA
 -680.0mV   -3.254473mA   -42.98103mA   -1.663457mA
 -665.0mV   -2.268446mA   -34.07694mA   -1.271179mA
 -650.0mV   -1.604341mA    -26.3585mA   -942.0568uA
 -635.0mV   -1.148362mA    -19.8769mA   -676.1647uA
 -620.0mV   -827.8011uA   -14.63843mA   -470.3651uA
 -610.0mV   -666.2028uA   -11.78018mA    -363.419uA
 -600.0mV   -535.5297uA   -9.394225mA   -277.6498uA
 -590.0mV   -429.3416uA    -7.43224mA   -210.0893uA
 -580.0mV   -342.8693uA   -5.840695mA    -157.706uA
 -570.0mV   -272.5021uA   -4.564898mA   -117.6243uA
 -560.0mV   -215.4257uA   -3.552408mA    -87.2799uA
 -545.0mV   -149.8851uA   -2.424445mA   -55.37212uA
 -530.0mV   -103.1189uA   -1.647119mA   -34.88633uA
 -510.0mV    -61.7957uA   -980.2509uA   -18.68762uA
 -485.0mV   -32.19143uA   -511.5822uA   -8.478291uA
 -445.0mV   -11.27421uA   -180.9138uA   -2.360775uA
 -345.0mV   -838.6517nA   -13.54368uA   -115.0257nA
    11.0V    692.7792pA    12.51887nA     657.252pA
|
[POWER Clamp]
| Voltage       I(typ)       I(min)       I(max)
    -5.5V    3.419794A    3.456858A    3.400799A
   -1.85V   556.0415mA   616.0578mA   515.2118mA
    -1.4V   223.1617mA   286.0997mA   178.6023mA
    -1.3V    153.984mA    216.589mA   109.5717mA
   -1.25V   120.9857mA   182.8888mA   77.45248mA
   -1.19V   83.65175mA   143.7661mA   43.02474mA
   -1.16V   66.35642mA   124.9206mA   28.68575mA
   -1.14V   55.52333mA   112.6884mA   20.69803mA
  -1.125V     47.846mA   103.7155mA   15.71972mA
   -1.11V   40.61671mA   94.93664mA   11.68519mA
    -1.1V   36.07801mA   89.20264mA   9.502204mA
   -1.09V   31.78761mA   83.57196mA   7.706857mA
   -1.08V   27.76596mA    78.0526mA   6.261338mA
   -1.07V   24.03267mA   72.65324mA   5.117811mA
   -1.06V   20.60519mA   67.38329mA   4.224444mA
  -1.045V   16.06613mA   59.74347mA   3.245092mA
   -1.03V   12.26736mA   52.45532mA   2.573067mA
  -1.015V   9.203442mA   45.55972mA   2.102116mA
    -1.0V   6.800322mA   39.10005mA   1.760322mA
 -990.0mV   5.528768mA   35.05764mA   1.579826mA
 -980.0mV   4.486075mA   31.24135mA   1.427824mA
 -965.0mV   3.281134mA   25.96644mA   1.237507mA
 -950.0mV   2.415983mA   21.25964mA   1.079897mA
 -930.0mV   1.639586mA   15.90043mA   905.6015uA
 -910.0mV   1.149617mA   11.58432mA   761.3524uA
 -895.0mV   903.0625uA    8.99484mA   668.5937uA
 -880.0mV   725.1391uA   6.907145mA   586.9323uA
 -865.0mV   594.2976uA   5.263855mA   514.9976uA
 -850.0mV   497.1264uA   3.985653mA   451.6871uA
 -835.0mV   423.2373uA   3.010889mA   396.0235uA
 -815.0mV    349.684uA   2.077116mA   331.9704uA
 -790.0mV   283.0262uA   1.328224mA   263.9794uA
 -755.0mV   208.6942uA   747.0308uA   178.9544uA
 -700.0mV    103.847uA   322.6022uA   71.81604uA
 -595.0mV   13.76599uA   57.45688uA   5.439582uA
    1.15V         0.0A         0.0A         0.0A
    11.0V         0.0A         0.0A         0.0A
|
[Ramp]
| variable  typ                  min                  max
dV/dt_r     860.2023m/2.210643n  627.9044m/2.969403n  2.127676/13.31685n
dV/dt_f     1.212198/15.61327n   1.242814/13.26202n   2.868342/4.400138n
R_load = 50.0Ohm
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|      Time        V(typ)        V(min)        V(max)
       0.0s    295.4507uV    261.4067uV    282.2071uV
    615.9ps   -39.63733uV    6.706837uV   -1.574714mV
    776.8ps   -34.87854uV   -13.65538uV   -28.46204mV
    956.2ps    1.850961mV    -42.3415uV   -47.22125mV
   1.0312ns   -5.063571mV   -68.16008uV   -73.95044mV
   1.0687ns   -10.39362mV   -66.44853uV   -65.29581mV
   1.1515ns   -19.70083mV     82.6649uV   -31.30474mV
   1.2223ns   -25.64209mV    423.2972uV   -18.80986mV
   1.2486ns   -27.64737mV     646.284uV    2.919805mV
   1.2766ns   -29.71009mV    885.1093uV    46.28176mV
   1.3113ns   -32.15104mV    1.077509mV    124.2032mV
   1.3792ns   -36.44915mV    439.5429uV     299.359mV
   1.4105ns    -38.3231mV   -456.5564uV     359.202mV
   1.4511ns   -40.19723mV   -2.190135mV    412.4138mV
   1.5049ns   -41.11131mV   -4.810317mV     455.243mV
   1.5798ns   -41.61668mV   -7.820874mV    483.9905mV
   1.6999ns   -47.49113mV   -11.76501mV    500.8787mV
    1.851ns   -56.02964mV   -16.26796mV    505.4532mV
   1.9192ns    -50.9865mV   -17.40847mV    506.1442mV
   1.9954ns   -37.45893mV    -18.2832mV    518.4525mV
   2.0748ns   -22.87666mV   -20.01738mV     557.184mV
   2.1506ns   -16.21416mV   -22.92537mV    614.1519mV
   2.2144ns    -13.6619mV   -26.32243mV    674.6081mV
    2.233ns   -11.55325mV   -27.38012mV    694.0825mV
   2.2491ns   -8.782992mV   -28.19922mV    710.9393mV
   2.2887ns    4.076086mV   -29.54026mV    759.5476mV
    2.335ns    29.38399mV    -28.9734mV    818.5647mV
    2.394ns      72.159mV   -25.29433mV    902.5169mV
   2.4935ns    148.1884mV   -16.37448mV     1.052337V
   2.5562ns     185.922mV   -11.41577mV      1.14847V
   2.6201ns    212.2382mV   -7.571272mV     1.246129V
   2.6969ns    231.0591mV   -4.139571mV     1.361274V
    2.784ns    243.0664mV   -1.515583mV     1.489233V
   2.8783ns    249.5108mV    -75.0941uV     1.616383V
   2.9712ns    251.0741mV   -297.5058uV     1.717908V
   3.0323ns    251.0419mV   -1.649255mV     1.768059V
   3.0424ns    251.0046mV   -1.927948mV     1.775096V
   3.1187ns    250.5232mV   -3.892329mV     1.816958V
   3.1811ns    250.1665mV   -2.885596mV     1.838541V
   3.2401ns    249.8598mV    5.456981mV     1.850529V
   3.2967ns    249.5483mV     21.0439mV     1.858008V
    3.365ns    249.6874mV     46.9017mV     1.865154V
   3.4362ns    254.2369mV    77.12906mV     1.871867V
   3.5085ns    267.5039mV     106.987mV     1.878506V
   3.5639ns    282.9517mV    127.2312mV     1.883608V
   3.5836ns    289.9075mV    133.6939mV     1.885437V
    3.649ns    313.9987mV    152.1118mV     1.891531V
   3.7293ns    349.4227mV    168.5082mV     1.899135V
   3.8183ns    394.3267mV    180.2401mV      1.90766V
   3.9108ns    448.2701mV    187.6891mV     1.916585V
   4.1183ns    580.5955mV     195.615mV     1.936773V
   4.3245ns    706.7732mV    196.1921mV     1.956826V
   4.3327ns     711.611mV    196.1601mV     1.957619V
   4.3792ns    737.4872mV    195.9782mV     1.962116V
   4.5278ns    817.2959mV    195.4143mV     1.976487V
   4.6649ns    882.1952mV    195.0398mV     1.989679V
   4.8005ns    939.8466mV    195.2197mV     2.002669V
   4.9038ns    978.4865mV    197.7777mV     2.012564V
   4.9744ns     1.002367V    203.2775mV     2.019293V
   5.0279ns      1.01894V    209.2693mV     2.024362V
     5.07ns     1.031231V    215.8205mV      2.02835V
   5.1984ns     1.063308V    238.7798mV     2.040513V
   5.3221ns     1.088002V    266.3402mV     2.052232V
   5.4396ns     1.108082V    295.8314mV     2.063267V
   5.5933ns     1.129488V    339.8045mV     2.077643V
   5.7515ns     1.144645V    389.7095mV      2.09244V
   5.7904ns     1.147285V    402.2467mV     2.096078V
   6.0586ns     1.161643V    486.8671mV     2.120817V
    6.156ns     1.165118V    515.9566mV     2.129801V
   6.1938ns     1.166467V    526.7636mV     2.133288V
   6.4371ns     1.172316V    593.1159mV     2.155484V
   6.6298ns     1.175461V    639.6995mV     2.172983V
   6.8213ns     1.178069V    681.4559mV     2.190159V
   7.0549ns     1.180878V    726.3162mV      2.21111V
   7.2842ns     1.183192V    762.9985mV     2.231316V
   7.5106ns     1.185247V    791.6257mV     2.251266V
   7.8156ns     1.187846V    822.0314mV     2.277703V
   7.9758ns     1.189153V    835.5541mV      2.29154V
   8.0764ns     1.189974V     843.207mV     2.300229V
   8.4993ns     1.193311V    869.1915mV     2.335919V
   8.9342ns     1.196596V    888.1211mV     2.372103V
   9.4868ns     1.200597V     905.193mV     2.417233V
  10.1536ns     1.205254V    918.3726mV      2.47005V
  11.1814ns     1.212042V    929.2264mV     2.548301V
  13.1253ns     1.224152V    937.4655mV     2.685062V
  14.5724ns     1.232721V    941.2808mV     2.773578V
  14.8152ns     1.234119V    941.8722mV     2.775315V
  15.1102ns     1.235817V    942.5907mV     2.810028V
  15.5461ns      1.23832V    943.5738mV     2.835863V
  15.5667ns     1.238434V    943.6186mV     2.837037V
   17.768ns     1.250499V    948.2391mV     2.954568V
  19.4898ns     1.259501V    951.4629mV     3.034448V
  22.5375ns     1.274484V    956.6821mV      3.15215V
  26.1642ns     1.290811V    962.3294mV     3.258375V
  29.4553ns     1.304478V    967.1141mV     3.329023V
  32.5601ns     1.316376V    971.3866mV     3.378808V
  36.3349ns     1.329412V    976.2862mV     3.423106V
  42.0944ns     1.346535V    983.2575mV     3.467699V
  50.0944ns     1.366148V    991.8515mV     3.503779V
   63.186ns     1.389457V     1.003592V     3.530221V
  80.3349ns     1.408473V     1.015403V     3.541427V
 104.3349ns     1.422218V     1.026797V     3.545214V
 144.3349ns     1.430565V     1.037352V     3.546025V
 210.0944ns     1.433258V     1.043901V     3.546072V
 338.0944ns     1.433518V      1.04625V     3.546072V
|
[Rising Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|     Time      V(typ)       V(min)       V(max)
      0.0s   1.279964V   928.9373mV   719.7414mV
   615.9ps   1.279459V   928.5139mV   714.6403mV
   678.9ps   1.279523V   928.4749mV   714.8748mV
   718.4ps   1.279623V   928.4586mV   741.5884mV
   754.8ps    1.27979V    928.455mV   796.2693mV
   776.8ps   1.279928V   928.4602mV   852.4925mV
   800.8ps    1.28002V   928.4712mV   942.9118mV
   820.7ps   1.279985V    928.484mV    1.049253V
   836.9ps   1.279859V   928.4948mV     1.16548V
   853.1ps   1.279621V   928.5059mV    1.314623V
   869.8ps   1.279191V   928.5187mV    1.501861V
   878.2ps   1.278907V   928.5254mV    1.608119V
   886.1ps   1.278514V   928.5317mV    1.714553V
   907.0ps   1.277083V   928.5507mV    2.020765V
   930.5ps   1.274456V   928.5748mV    2.396585V
   969.3ps    1.26813V   928.6315mV      3.0633V
   973.9ps   1.267318V   928.6401mV    3.143989V
  1.0055ns   1.262682V   928.7129mV    3.687508V
  1.0226ns     1.2617V   928.7623mV    3.960221V
  1.0364ns   1.262232V   928.8078mV    4.153936V
    1.05ns   1.264356V   928.8527mV    4.315422V
  1.0631ns   1.268251V   928.8999mV    4.447037V
  1.0687ns   1.270178V   928.9215mV    4.497341V
  1.0747ns   1.273256V   928.9447mV    4.547803V
  1.0962ns   1.286841V   929.0228mV    4.703739V
  1.1197ns   1.307531V   929.0819mV    4.837873V
  1.1468ns   1.340839V   929.0568mV    4.955836V
  1.1787ns   1.391715V   928.7939mV    5.055956V
    1.21ns   1.452638V   928.2115mV    5.131604V
  1.2464ns   1.539434V   926.9275mV    5.212153V
  1.2796ns    1.63252V   924.8926mV    5.278328V
  1.2944ns   1.677743V   923.7082mV    5.303188V
  1.2983ns   1.689929V   923.3254mV    5.309328V
   1.344ns   1.841277V   918.4189mV    5.367352V
  1.4201ns   2.105765V   912.0895mV    5.426958V
  1.4699ns   2.273446V    916.051mV    5.450114V
   1.475ns   2.290386V   916.8906mV    5.451954V
  1.5271ns   2.460002V   936.6738mV    5.466318V
  1.5705ns   2.594837V    966.756mV    5.473323V
  1.6139ns   2.721408V    1.010033V    5.477794V
  1.6565ns   2.835139V    1.066785V    5.480475V
  1.6744ns   2.879247V    1.094673V     5.48124V
  1.6815ns   2.896382V    1.107349V    5.481495V
  1.7142ns   2.968169V    1.167837V    5.482713V
  1.7507ns   3.037594V    1.246278V    5.483947V
  1.7807ns    3.08393V    1.319238V    5.484527V
  1.7872ns   3.092837V    1.336049V    5.484588V
  1.7945ns   3.102839V     1.35493V    5.484633V
  1.8316ns   3.142607V    1.456109V    5.484561V
  1.8867ns   3.185545V    1.613282V    5.483891V
  1.9615ns   3.226426V    1.837811V    5.482099V
  1.9916ns   3.238872V    1.931114V    5.481265V
  2.0092ns   3.245123V    1.986086V    5.480918V
  2.0936ns   3.265951V    2.252252V    5.480477V
  2.1626ns   3.273407V     2.46304V    5.480897V
  2.1947ns   3.275318V    2.553845V    5.481108V
   2.209ns   3.276009V     2.59256V    5.481196V
  2.2438ns   3.277856V    2.677056V    5.481443V
  2.2688ns    3.27947V    2.730213V    5.481638V
  2.3019ns   3.281806V    2.785395V     5.48202V
  2.3382ns   3.284334V    2.829532V    5.482524V
   2.381ns   3.287006V    2.865453V     5.48326V
  2.4438ns   3.290185V    2.901628V    5.484401V
  2.5377ns   3.293505V    2.938804V    5.486079V
  2.6502ns   3.295941V    2.966268V    5.487775V
  2.7958ns   3.297646V     2.98419V    5.489982V
  3.0068ns   3.295334V    2.992625V    5.494117V
  3.3567ns   3.289104V    2.993344V    5.499455V
  3.9424ns   3.289224V    2.999246V    5.499427V
  5.3148ns   3.298288V    2.991522V    5.499427V
  8.7726ns   3.299925V    2.999476V    5.499427V
 10.6563ns   3.299925V    2.999874V    5.499427V
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 0.0V
V_fixture_min = 0.0V
V_fixture_max = 0.0V
|     Time       V(typ)       V(min)       V(max)
      0.0s    1.433297V    1.046205V     3.54562V
   303.1ps    1.435909V    1.048229V    3.547383V
   519.1ps    1.435953V    1.048319V    3.550316V
   622.8ps    1.435206V    1.048291V    3.570874V
   652.4ps    1.434846V    1.048298V    3.557939V
   675.5ps    1.434579V    1.048315V      3.5268V
   694.5ps    1.434388V    1.048335V    3.474849V
   708.3ps    1.434318V    1.048351V    3.419234V
   726.0ps     1.43432V     1.04837V    3.324837V
   737.3ps    1.434382V    1.048379V    3.251827V
   759.4ps    1.434808V     1.04838V    3.085483V
   780.7ps    1.435554V    1.048357V    2.899883V
   786.8ps    1.435824V    1.048348V    2.842468V
   794.6ps    1.436169V    1.048326V    2.766308V
   819.5ps    1.437822V    1.048236V     2.50442V
   856.0ps     1.44159V    1.048016V    2.084941V
   880.0ps    1.445368V    1.047837V    1.803796V
   890.5ps    1.447355V    1.047757V    1.683395V
   912.7ps      1.4524V    1.047581V    1.436912V
   933.2ps    1.457831V    1.047422V    1.225297V
   944.5ps    1.460932V    1.047336V    1.116938V
   963.2ps    1.465557V    1.047203V    952.576mV
   982.3ps     1.46887V    1.047075V   804.6732mV
   994.0ps    1.469589V    1.047007V    725.996mV
   999.0ps    1.469896V    1.046977V   696.2756mV
  1.0178ns     1.46816V    1.046918V   592.4151mV
  1.0369ns    1.462258V    1.046923V   505.7143mV
   1.059ns    1.449527V    1.047017V   423.6698mV
  1.0814ns    1.427442V    1.047257V   355.9636mV
  1.1023ns    1.399508V    1.047695V   304.6367mV
  1.1288ns    1.353233V    1.048423V   252.5809mV
  1.1505ns     1.30735V    1.049254V   218.4237mV
  1.1772ns    1.242839V    1.050619V   184.8464mV
  1.2072ns    1.159436V    1.052745V   156.6539mV
  1.2107ns    1.149314V    1.053037V   153.9085mV
   1.213ns    1.142663V    1.053229V   152.1686mV
  1.2476ns    1.034003V    1.056756V   129.5958mV
  1.2977ns   864.2075mV    1.064075V   99.27026mV
  1.3387ns   722.6741mV    1.071103V   75.19953mV
  1.3427ns   709.0945mV    1.071765V   73.10327mV
  1.3803ns   585.5442mV    1.076554V   56.36604mV
  1.4123ns   488.6254mV    1.076753V   45.59765mV
  1.4422ns   404.9693mV    1.072868V   37.67876mV
  1.4722ns   330.0799mV    1.064036V   31.21195mV
  1.4908ns   289.5163mV    1.054724V    27.7719mV
  1.4931ns   284.5004mV    1.053573V   27.37823mV
   1.507ns   256.0667mV     1.04428V   25.08695mV
  1.5315ns   212.5924mV    1.024555V   21.62155mV
  1.5601ns   172.6663mV   995.3591mV    19.0459mV
  1.5855ns   145.1189mV    963.941mV   18.06806mV
  1.6072ns   126.1513mV   933.7245mV   17.75086mV
  1.6213ns   115.4393mV    913.103mV   17.70143mV
  1.6542ns   94.86836mV   858.6579mV   17.79984mV
  1.6656ns   88.94307mV   838.4019mV   17.86338mV
  1.6744ns   84.80839mV   822.7657mV   17.91131mV
  1.7162ns   67.95728mV   742.8723mV   17.83764mV
  1.7959ns   46.78485mV   580.4833mV   15.25535mV
  1.8221ns   41.93092mV   526.9818mV   14.16196mV
    1.83ns   40.63331mV   510.9908mV    13.8452mV
  1.8815ns   33.31196mV   411.1015mV    12.6264mV
  1.9248ns   27.92793mV   334.9013mV     11.996mV
  1.9588ns   23.96127mV   280.8486mV   11.39641mV
  1.9884ns   20.77851mV   238.0158mV   10.89399mV
  2.0069ns   18.97521mV   213.1614mV   10.58864mV
  2.0113ns   18.57953mV   207.2501mV   10.51601mV
  2.0344ns   16.65749mV   179.3368mV   10.19909mV
  2.0568ns   15.11651mV   153.6995mV   9.891821mV
  2.0952ns   13.11819mV   118.6568mV   9.466854mV
  2.1321ns   11.99989mV   92.64268mV   9.106911mV
  2.1732ns   11.16748mV   71.86653mV   8.771315mV
  2.2215ns   10.24449mV   54.49354mV   8.423127mV
  2.2899ns   9.291914mV   38.41472mV   7.977983mV
  2.3898ns   8.087653mV   24.26205mV   7.400813mV
  2.5394ns    5.42637mV   13.51577mV   6.623458mV
  2.8282ns   2.588646mV   4.694816mV   4.675867mV
  3.0827ns   2.383461mV   3.383161mV   3.136991mV
  3.5302ns    7.00508mV   3.454969mV   1.882805mV
  4.4065ns   5.728123mV   1.694206mV   1.164054mV
  5.1216ns   4.305466mV   3.985519mV   976.7567uV
  9.8962ns    1.57349mV   842.2755uV   815.8129uV
 22.7004ns   635.8347uV   165.8419uV   815.8129uV
|
[Falling Waveform]
R_fixture     = 50.0Ohm
V_fixture     = 3.3V
V_fixture_min = 3.0V
V_fixture_max = 5.5V
|      Time      V(typ)       V(min)       V(max)
       0.0s    3.29952V    2.999578V    5.499478V
    591.4ps   3.300145V    3.000016V    5.500226V
    682.8ps   3.300051V    2.999991V     5.53843V
    779.8ps   3.299333V    3.000058V    5.563222V
    963.3ps     3.2989V    3.000074V    5.582594V
   1.0445ns   3.309422V     2.99984V    5.562886V
    1.165ns   3.326883V    2.999085V    5.524723V
   1.2825ns   3.334066V    2.997704V     5.50954V
   1.3449ns   3.337328V    2.998538V    5.469389V
   1.4367ns   3.340433V    3.004582V    5.364154V
   1.5625ns   3.338132V    3.017472V    5.201078V
   1.6516ns   3.328171V    3.023113V    5.113848V
   1.7924ns   3.314098V    3.027882V    5.011569V
    1.945ns   3.305621V      3.0308V    4.845149V
   2.1873ns   3.302221V    3.024575V    4.570142V
   2.2047ns   3.302344V    3.023482V    4.552112V
    2.222ns   3.302448V    3.022395V    4.534187V
   2.3731ns   3.301407V    3.012813V    4.385149V
   2.4722ns   3.287219V    3.008513V    4.294228V
   2.6049ns   3.249062V    3.004724V    4.180964V
   2.8745ns   3.159911V    3.000585V    3.980185V
   3.0315ns   3.120363V    3.000595V    3.869742V
   3.2171ns   3.090578V    3.001749V    3.736476V
   3.4053ns   3.073976V    2.998658V    3.603545V
   3.5642ns   3.064714V     2.98114V    3.495558V
   3.8135ns   3.041487V    2.937172V    3.331796V
   4.1196ns   2.996071V    2.887423V    3.136778V
   4.1583ns   2.989539V    2.882245V    3.112499V
    4.217ns   2.979235V    2.875029V    3.075673V
   4.5218ns   2.925602V    2.848309V    2.886011V
   4.6575ns   2.902881V    2.840465V    2.802363V
   4.7214ns   2.892489V    2.837337V     2.76328V
    4.957ns   2.857198V    2.822926V    2.619759V
   5.1336ns   2.835325V    2.798962V    2.512812V
   5.3867ns   2.807946V    2.748422V    2.360875V
   5.7667ns   2.778862V    2.665745V    2.137045V
    6.118ns   2.761132V    2.598197V    1.937668V
    6.193ns   2.757977V    2.586233V    1.896094V
   6.2864ns   2.754644V    2.571333V    1.845289V
   6.5835ns   2.745138V    2.529965V    1.690228V
   6.6138ns   2.744222V    2.526694V    1.675031V
   6.9291ns   2.735239V    2.495001V    1.531396V
   7.4304ns   2.719303V    2.460543V     1.32503V
   7.8986ns   2.700393V    2.439063V    1.185163V
   8.3348ns    2.67942V    2.420417V    1.078743V
   8.8199ns   2.652285V    2.394789V   995.0126mV
   9.2854ns   2.622652V    2.361958V   938.4715mV
   9.9805ns   2.572738V    2.302623V   885.2077mV
  11.0134ns   2.488139V    2.197612V   840.4155mV
  12.4533ns   2.354883V    2.034912V   817.1253mV
  13.0429ns   2.297576V    1.966285V   813.6262mV
  13.1679ns   2.285341V    1.951833V   812.8829mV
  14.9623ns    2.11106V    1.749395V   802.9181mV
  15.7925ns   2.033481V    1.661764V    798.732mV
  16.9101ns   1.933944V    1.551713V   793.4809mV
  17.9974ns   1.844628V    1.454674V   788.7698mV
  19.1101ns   1.762032V    1.367381V   784.3076mV
  19.3142ns   1.747891V    1.353035V   783.5356mV
  19.5324ns   1.733147V    1.337698V   782.7103mV
  20.2192ns   1.689388V    1.292353V   780.2175mV
   20.382ns    1.67963V    1.282328V   779.6478mV
  21.3263ns   1.629723V    1.229054V   776.4529mV
  22.6947ns   1.575542V    1.166253V   772.1365mV
  24.2339ns   1.528351V    1.112684V   767.6913mV
  25.8896ns   1.489777V    1.071032V   763.3938mV
  26.2604ns   1.482622V    1.066799V    762.467mV
  28.2488ns   1.450891V    1.029603V   757.9547mV
  30.8268ns   1.424913V   998.6829mV   752.8834mV
  33.1291ns   1.411742V   983.4157mV     748.96mV
  38.1339ns   1.398265V   964.1782mV   742.0591mV
  46.6287ns   1.382508V   951.3966mV   733.9163mV
  71.8427ns   1.348337V   942.3623mV   723.4141mV
 104.5044ns   1.321328V   936.6358mV   720.1636mV
 152.5044ns   1.300212V   932.3351mV   719.4845mV
 232.5044ns   1.286238V   929.6455mV   719.4845mV
 395.8427ns   1.280315V   929.2293mV   719.4845mV
|
[End]
