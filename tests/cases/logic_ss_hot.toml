# logic bench parameters at ss_hot: the params.toml of `signoff sim signoff/risinj.toml model --corner ss_hot --samples 0 -j 1` on commit 8822d6b (schematic netlists), copied unchanged below
# loop model parameters, written by benches/model.py from block simulations
run = "benches/model.py at ss_hot on commit 8822d6b"
temperatures = [-40.0, 27.0, 125.0]
bands = [0, 1, 2, 3, 4, 5, 6, 7]
controls = [-0.84, -0.55, -0.26, 0.0, 0.26, 0.55, 0.84]
frequency = [[[3639559941.4488516, 3668769511.060181, 3697443900.5318646, 3723042857.4338145, 3747236943.973861, 3779145989.178964, 3804284107.08251], [3685335824.379251, 3715670716.4877887, 3745467949.1253114, 3772084633.7023253, 3797253979.757314, 3830469328.070329, 3856652755.6466036], [3733338911.2824483, 3764884926.7066703, 3795891880.079379, 3823606122.422841, 3849828189.893573, 3884455064.8560567, 3911769206.0231595], [3782524656.181451, 3815345066.2414494, 3847626339.1498685, 3876497952.167837, 3903831180.064786, 3939949572.246528, 3968459845.850767], [3836725581.249919, 3870990095.1584883, 3904717102.288333, 3934903246.301131, 3963499834.9875364, 4001316056.465677, 4031189572.542533], [3890136035.7598147, 3925864994.203717, 3961059937.9812584, 3992582386.9365287, 4022464678.00307, 4062010924.534952, 4093275324.806773], [3947779983.6498785, 3985136299.1846, 4021964625.56448, 4054975844.4023046, 4086292187.4320006, 4127770625.9878955, 4160590554.0221357], [4005904473.4862156, 4044951724.010464, 4083479608.2228613, 4118041960.440139, 4150854261.0249963, 4194351128.4949803, 4228798353.0968056]], [[3633698886.9084773, 3662766439.4837484, 3691299205.9808545, 3718653838.4355087, 3746690397.421004, 3778585363.3835855, 3803712220.8939853], [3679251199.6140084, 3709434854.6482463, 3739081117.230049, 3767520090.9171486, 3796685257.691532, 3829885553.2027, 3856056929.334653], [3727013822.008028, 3758398420.927838, 3789244069.4644604, 3818852214.4503446, 3849235520.5474524, 3883846261.673166, 3911147471.7073407], [3775946707.866746, 3808594706.964593, 3840703495.6483746, 3871544277.861613, 3903213222.471749, 3939314306.175778, 3967810691.2848883], [3829861306.0279436, 3863940604.19708, 3897482085.351743, 3929722579.2138724, 3962853111.0371804, 4000650647.0470037, 4030509150.4351664], [3882981619.7989717, 3918512007.0296793, 3953507798.3923683, 3987170859.636124, 4021788663.6098456, 4061314778.5489674, 4092562983.3676705], [3940303405.1517925, 3977445877.205775, 4014059440.453833, 4049306991.2147713, 4085583484.9146323, 4127040126.2123213, 4159842493.882479], [3998093426.158541, 4036910490.6709676, 4075206874.622817, 4112104863.1759667, 4150111439.3268003, 4193584713.4478655, 4228012902.930112]], [[3628613380.0061526, 3657558085.6391234, 3685968360.8053308, 3714371466.3269477, 3744573312.157416, 3776413780.805841, 3801497053.267794], [3673972307.6931076, 3704025165.576082, 3733540878.4655523, 3763066872.087249, 3794482337.1730843, 3827624369.789311, 3853749101.3259096], [3721526972.5075345, 3752771999.2558594, 3783478190.784476, 3814214705.6654606, 3846939911.3240275, 3881488208.56837, 3908739371.884032], [3770241226.7599845, 3802740178.8596616, 3834699878.187615, 3866712389.303637, 3900819739.3708706, 3936853836.5147653, 3965296472.6688566], [3823908310.6066265, 3857827530.3374476, 3891208688.8206906, 3924669858.58086, 3960348298.8764663, 3998073523.52919, 4027873930.9287024], [3876777871.850231, 3912136678.60653, 3946960414.419779, 3981893587.4738274, 4019170500.8593473, 4058618712.779643, 4089804248.495527], [3933821298.174269, 3970779041.5256057, 4007207112.675851, 4043779475.419529, 4082838830.8533244, 4124211129.1567125, 4156945550.8351216], [3991322401.890334, 4029940673.254152, 4068037164.548866, 4106316541.690419, 4147234765.0395374, 4190616752.584995, 4224971295.07642]]]
beta = 0.3104262309224764
curve_before = [-6.25e-11, -6e-11, -5.75e-11, -5.5000000000000004e-11, -5.25e-11, -5e-11, -4.7500000000000004e-11, -4.5e-11, -4.25e-11, -4.0000000000000004e-11, -3.75e-11, -3.5e-11, -3.2500000000000004e-11, -3e-11, -2.7500000000000002e-11, -2.4999999999999998e-11, -2.25e-11, -2.0000000000000002e-11, -1.7499999999999998e-11, -1.5e-11, -1.2499999999999996e-11, -9.999999999999998e-12, -7.5e-12, -4.999999999999996e-12, -2.5000000000000043e-12, 0.0, 2.5000000000000043e-12, 5.0000000000000086e-12, 7.5e-12, 1.0000000000000004e-11, 1.2500000000000009e-11, 1.5e-11, 1.7500000000000004e-11, 2.000000000000001e-11, 2.25e-11, 2.5000000000000004e-11, 2.750000000000001e-11, 3e-11, 3.2500000000000004e-11, 3.500000000000001e-11, 3.750000000000001e-11, 4.0000000000000004e-11, 4.250000000000001e-11, 4.500000000000001e-11, 4.7500000000000004e-11, 5.000000000000001e-11, 5.250000000000001e-11, 5.5000000000000004e-11, 5.7499999999999995e-11, 6.000000000000001e-11, 6.25e-11]
curve_after = [-6.135135985179985e-11, -5.796205148192796e-11, -5.464497433416057e-11, -5.14129198266208e-11, -4.8274995798465574e-11, -4.523663600563515e-11, -4.229980513903969e-11, -3.946337786543466e-11, -3.6723660149890933e-11, -3.4075012996805245e-11, -3.151053324125129e-11, -2.902274346538039e-11, -2.6604243650009257e-11, -2.4248280748351912e-11, -2.194919874382655e-11, -1.9702740507230156e-11, -1.7506183330702657e-11, -1.535830170342573e-11, -1.3259162953043846e-11, -1.1209773030654317e-11, -9.211600215463789e-12, -7.266013181139784e-12, -5.3736761392902236e-12, -3.533947248126915e-12, -1.7443269157802642e-12, 0.0, 1.7064896337900967e-12, 3.3854018435123764e-12, 5.049780050708985e-12, 6.71523960796383e-12, 8.399568403650409e-12, 1.0122155624542405e-11, 1.1903275951531113e-11, 1.376326624050361e-11, 1.5721639314103867e-11, 1.7796184371841428e-11, 2.000210539442235e-11, 2.2351247639649515e-11, 2.485145796462229e-11, 2.7506117517887563e-11, 3.031387575829298e-11, 3.326860335733418e-11, 3.635956902535739e-11, 3.9571832436024475e-11, 4.2886832997396967e-11, 4.6283142994452325e-11, 4.973734429495836e-11, 5.322498093912695e-11, 5.672153594103194e-11, 6.020337975503664e-11, 6.364864014820016e-11]
detector_slope = -14767048172.578049
detector_offset = -2.687098729671295e-12
strobe_delay = 5.804784620146183e-12
switch_pull = -1.5266888224827698e-12
pfd_current = 0.00010250493397960284
track_gm = [1.1750178326949087e-06, 1.6209185353104895e-06, 2.193984490522321e-06, 2.380896476202246e-06]
filter_r = 23939.22812698805
filter_c1 = 1.1266457693872012e-11
filter_c2 = 7.928602014171885e-13
vcm = 0.85391
search_window = 0.13
track_limit = 0.3
