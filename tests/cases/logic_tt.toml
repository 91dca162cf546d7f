# logic bench parameters at tt: the params.toml of `signoff sim signoff/risinj.toml model --corner tt --samples 0 -j 1` on commit 8822d6b (schematic netlists), copied unchanged below
# loop model parameters, written by benches/model.py from block simulations
run = "benches/model.py at tt on commit 8822d6b"
temperatures = [-40.0, 27.0, 125.0]
bands = [0, 1, 2, 3, 4, 5, 6, 7]
controls = [-0.84, -0.55, -0.26, 0.0, 0.26, 0.55, 0.84]
frequency = [[[3709721727.4972324, 3741846100.7614675, 3775531394.746658, 3806670842.6580667, 3834696799.6545844, 3869824331.752149, 3909576794.861771], [3748391594.871142, 3781540112.262165, 3816318880.1744995, 3848487147.8260612, 3877453967.8987527, 3913780902.3548994, 3954917963.597394], [3791942717.5334673, 3826270805.6264234, 3862310260.482975, 3895665858.019668, 3925719497.851483, 3963433271.6211877, 4006173208.739329], [3833306369.546692, 3868780738.772769, 3906046586.5833545, 3940558420.4190364, 3971671435.9367504, 4010738431.0738373, 4055044332.957464], [3883359160.9349537, 3920254860.9191413, 3959043114.7398925, 3994991900.0002794, 4027422873.9851093, 4068175309.202823, 4114434279.172437], [3928217942.5350466, 3966419767.0515165, 4006608709.7528057, 4043881145.0207, 4077527500.763389, 4119836056.008002, 4167900826.9475083], [3978170798.2442403, 4017863473.0931864, 4059653152.276182, 4098440120.25176, 4133478688.272658, 4177571934.9248686, 4227710776.589501], [4026200677.115335, 4067363466.9347787, 4110733630.8449597, 4151017873.2005057, 4187434408.702421, 4233296338.1211514, 4285493798.658433]], [[3700705697.4050937, 3732594399.522562, 3766028214.022693, 3794165739.7837753, 3822938844.106307, 3857741304.6245613, 3897118767.366576], [3739091378.19852, 3771991601.4052944, 3806505172.648004, 3835566800.3359723, 3865299556.56568, 3901282770.3524647, 3942022881.696499], [3782315389.6864104, 3816380322.3086433, 3852138408.4448214, 3882266151.59817, 3913107012.4668517, 3950454990.630974, 3992771953.256008], [3823361369.216329, 3858557814.033775, 3895526198.0875754, 3926691768.307605, 3958612325.528063, 3997291462.9788723, 4041148335.9508185], [3873020542.5778356, 3909619563.2078977, 3948089881.706895, 3980544745.131322, 4013807961.173358, 4054144348.554931, 4099920935.0606422], [3917517880.6356974, 3955405364.659924, 3995257062.1299357, 4028899074.760791, 4063399887.619834, 4105265676.1078954, 4152816386.69911], [3967058485.1815104, 4006416167.91052, 4047845983.957266, 4082845780.670849, 4118763598.501106, 4162382628.6545253, 4211970048.640545], [4014682167.6227827, 4055489093.0812273, 4098476493.76024, 4134818019.3592825, 4172137664.7384787, 4217493371.8350563, 4269101307.6544957]], [[3694463899.2356005, 3726190131.937472, 3759450610.742909, 3785517218.0855064, 3814914859.385719, 3849496652.145944, 3888619618.627899], [3732653668.13331, 3765382757.18153, 3799713579.412911, 3826632735.89419, 3857006453.455222, 3892756408.5141354, 3933227209.717334], [3775652228.3226814, 3809535829.003249, 3845100071.9500136, 3873002564.245345, 3904503059.9026933, 3941602881.976681, 3983632978.353189], [3816479314.40737, 3851484296.3358974, 3888247799.77231, 3917107301.178559, 3949705390.8070984, 3988121490.3514504, 4031673929.2930365], [3865867334.687733, 3902262032.031253, 3940513436.6534734, 3970561512.488161, 4004524113.723981, 4044578457.352447, 4090028131.6188493], [3910115752.130679, 3947786807.242406, 3987406359.275225, 4018548536.704174, 4053768486.156647, 4095334226.52816, 4142536689.1239014], [3959372524.4634094, 3998499628.4721894, 4039681807.2077627, 4072074989.350411, 4108734103.5707, 4152031904.876926, 4201245926.6135316], [4006716624.4898553, 4047278676.1916356, 4090002761.172642, 4123631785.4650307, 4161714178.1398134, 4206727113.3801064, 4257936016.627141]]]
beta = 0.3101086212012144
curve_before = [-6.25e-11, -6e-11, -5.75e-11, -5.5000000000000004e-11, -5.25e-11, -5e-11, -4.7500000000000004e-11, -4.5e-11, -4.25e-11, -4.0000000000000004e-11, -3.75e-11, -3.5e-11, -3.2500000000000004e-11, -3e-11, -2.7500000000000002e-11, -2.4999999999999998e-11, -2.25e-11, -2.0000000000000002e-11, -1.7499999999999998e-11, -1.5e-11, -1.2499999999999996e-11, -9.999999999999998e-12, -7.5e-12, -4.999999999999996e-12, -2.5000000000000043e-12, 0.0, 2.5000000000000043e-12, 5.0000000000000086e-12, 7.5e-12, 1.0000000000000004e-11, 1.2500000000000009e-11, 1.5e-11, 1.7500000000000004e-11, 2.000000000000001e-11, 2.25e-11, 2.5000000000000004e-11, 2.750000000000001e-11, 3e-11, 3.2500000000000004e-11, 3.500000000000001e-11, 3.750000000000001e-11, 4.0000000000000004e-11, 4.250000000000001e-11, 4.500000000000001e-11, 4.7500000000000004e-11, 5.000000000000001e-11, 5.250000000000001e-11, 5.5000000000000004e-11, 5.7499999999999995e-11, 6.000000000000001e-11, 6.25e-11]
curve_after = [-6.307114675867468e-11, -5.971619229873813e-11, -5.6415415805604324e-11, -5.318064224749291e-11, -5.00205578041707e-11, -4.694075520130604e-11, -4.3943948192256455e-11, -4.103033278613464e-11, -3.81980641389574e-11, -3.5443811427964093e-11, -3.27633489217126e-11, -3.015214008591046e-11, -2.760587299914727e-11, -2.5120909487926237e-11, -2.26946169498507e-11, -2.0325560387399964e-11, -1.801354216632962e-11, -1.5759487795490215e-11, -1.3565186902099651e-11, -1.1432908845810712e-11, -9.364921412565498e-12, -7.362948172193266e-12, -5.427604906559164e-12, -3.557857699493108e-12, -1.7505446747535804e-12, 0.0, 1.702187155149934e-12, 3.367254145638108e-12, 5.0091721192270776e-12, 6.644375180243765e-12, 8.291318893338771e-12, 9.969886545794633e-12, 1.1700671550630167e-11, 1.3504172693845499e-11, 1.539994507629464e-11, 1.7405753177032166e-11, 1.9536773233344487e-11, 2.180489003054544e-11, 2.421812833835714e-11, 2.6780251908480582e-11, 2.949055360191953e-11, 3.234384941335273e-11, 3.5330677562986097e-11, 3.843769214337228e-11, 4.164822975478584e-11, 4.4943017813979345e-11, 4.8300985372397174e-11, 5.170013180774681e-11, 5.5118405985778326e-11, 5.853454858735597e-11, 6.192885324132533e-11]
detector_slope = -13969967155.457344
detector_offset = -1.5128315715438763e-12
strobe_delay = 4.237558688932454e-12
switch_pull = -7.198476344298386e-13
pfd_current = 9.860410638431467e-05
track_gm = [1.2812667538186833e-06, 1.7886119986914197e-06, 2.460125589751842e-06, 2.699495059460181e-06]
filter_r = 19996.111009262404
filter_c1 = 1.0067335894078808e-11
filter_c2 = 7.013058421868231e-13
vcm = 0.898357
search_window = 0.13
track_limit = 0.3
