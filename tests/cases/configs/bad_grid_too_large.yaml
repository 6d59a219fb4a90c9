# Bad input: a grid so large that the run would measure more table points than the spec allows
# (fa_1: 6 arcs x 120 slews x 120 loads x 12 VDDs = 1,036,800 points)
cells: [fa_1]
processes: [tt]
vdd: [1.8, 1.7, 1.6, 1.5, 1.4, 1.3, 1.2, 1.1, 1.0, 0.9, 0.8, 0.7]
temperatures: [25]
slews: [0.01, 0.0102, 0.010404, 0.01061208, 0.010824322, 0.011040808, 0.011261624, 0.011486857, 0.011716594, 0.011950926, 0.012189944, 0.012433743, 0.012682418, 0.012936066, 0.013194788, 0.013458683, 0.013727857, 0.014002414, 0.014282462, 0.014568112, 0.014859474, 0.015156663, 0.015459797, 0.015768993, 0.016084372, 0.01640606, 0.016734181, 0.017068865, 0.017410242, 0.017758447, 0.018113616, 0.018475888, 0.018845406, 0.019222314, 0.01960676, 0.019998896, 0.020398873, 0.020806851, 0.021222988, 0.021647448, 0.022080397, 0.022522005, 0.022972445, 0.023431894, 0.023900531, 0.024378542, 0.024866113, 0.025363435, 0.025870704, 0.026388118, 0.02691588, 0.027454198, 0.028003282, 0.028563347, 0.029134614, 0.029717307, 0.030311653, 0.030917886, 0.031536244, 0.032166969, 0.032810308, 0.033466514, 0.034135844, 0.034818561, 0.035514932, 0.036225231, 0.036949736, 0.03768873, 0.038442505, 0.039211355, 0.039995582, 0.040795494, 0.041611404, 0.042443632, 0.043292504, 0.044158355, 0.045041522, 0.045942352, 0.046861199, 0.047798423, 0.048754392, 0.049729479, 0.050724069, 0.05173855, 0.052773321, 0.053828788, 0.054905364, 0.056003471, 0.05712354, 0.058266011, 0.059431331, 0.060619958, 0.061832357, 0.063069004, 0.064330384, 0.065616992, 0.066929332, 0.068267918, 0.069633277, 0.071025942, 0.072446461, 0.07389539, 0.075373298, 0.076880764, 0.078418379, 0.079986747, 0.081586482, 0.083218212, 0.084882576, 0.086580227, 0.088311832, 0.090078069, 0.09187963, 0.093717223, 0.095591567, 0.097503398, 0.099453466, 0.101442536, 0.103471386, 0.105540814]
loads: [0.0005, 0.00051, 0.0005202, 0.000530604, 0.000541216, 0.00055204, 0.000563081, 0.000574343, 0.00058583, 0.000597546, 0.000609497, 0.000621687, 0.000634121, 0.000646803, 0.000659739, 0.000672934, 0.000686393, 0.000700121, 0.000714123, 0.000728406, 0.000742974, 0.000757833, 0.00077299, 0.00078845, 0.000804219, 0.000820303, 0.000836709, 0.000853443, 0.000870512, 0.000887922, 0.000905681, 0.000923794, 0.00094227, 0.000961116, 0.000980338, 0.000999945, 0.001019944, 0.001040343, 0.001061149, 0.001082372, 0.00110402, 0.0011261, 0.001148622, 0.001171595, 0.001195027, 0.001218927, 0.001243306, 0.001268172, 0.001293535, 0.001319406, 0.001345794, 0.00137271, 0.001400164, 0.001428167, 0.001456731, 0.001485865, 0.001515583, 0.001545894, 0.001576812, 0.001608348, 0.001640515, 0.001673326, 0.001706792, 0.001740928, 0.001775747, 0.001811262, 0.001847487, 0.001884437, 0.001922125, 0.001960568, 0.001999779, 0.002039775, 0.00208057, 0.002122182, 0.002164625, 0.002207918, 0.002252076, 0.002297118, 0.00234306, 0.002389921, 0.00243772, 0.002486474, 0.002536203, 0.002586928, 0.002638666, 0.002691439, 0.002745268, 0.002800174, 0.002856177, 0.002913301, 0.002971567, 0.003030998, 0.003091618, 0.00315345, 0.003216519, 0.00328085, 0.003346467, 0.003413396, 0.003481664, 0.003551297, 0.003622323, 0.00369477, 0.003768665, 0.003844038, 0.003920919, 0.003999337, 0.004079324, 0.004160911, 0.004244129, 0.004329011, 0.004415592, 0.004503903, 0.004593981, 0.004685861, 0.004779578, 0.00487517, 0.004972673, 0.005072127, 0.005173569, 0.005277041]
