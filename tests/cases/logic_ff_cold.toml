# logic bench parameters at ff_cold: the params.toml of `signoff sim signoff/risinj.toml model --corner ff_cold --samples 0 -j 1` on commit 8822d6b (schematic netlists), copied unchanged below
# loop model parameters, written by benches/model.py from block simulations
run = "benches/model.py at ff_cold on commit 8822d6b"
temperatures = [-40.0, 27.0, 125.0]
bands = [0, 1, 2, 3, 4, 5, 6, 7]
controls = [-0.84, -0.55, -0.26, 0.0, 0.26, 0.55, 0.84]
frequency = [[[3789036168.819561, 3811166080.5092716, 3846933335.005777, 3880436897.216349, 3911471826.8829513, 3942863762.3054595, 3976071102.262377], [3821694926.87715, 3844405467.938633, 3881125833.6944146, 3915538774.474099, 3947430530.0762997, 3979703415.839838, 4013858409.328093], [3860794305.171078, 3884213351.694348, 3922097596.5367985, 3957621999.4175854, 3990561861.116808, 4023913241.848969, 4059229378.9463205], [3895125543.3677, 3919178824.988493, 3958105736.1613708, 3994626761.11154, 4028507246.581001, 4062827339.9783335, 4099187344.4387264], [3942534525.5594015, 3967482495.4001875, 4007881513.2673926, 4045811093.303674, 4081022286.0771823, 4116714130.648985, 4154553782.815981], [3978741569.924478, 4004387716.5274496, 4045936521.080067, 4084967426.7231255, 4121220125.224326, 4157986657.236739, 4196986722.6421485], [4023508087.6720266, 4050035494.717755, 4093036856.6841807, 4133460557.892248, 4171031704.662711, 4209160008.7931156, 4249631965.252085], [4062165691.8891225, 4089470315.1214905, 4133753898.7101703, 4175408410.6410933, 4214145868.9436054, 4253480026.394614, 4295256726.987838]], [[3779815605.084493, 3801783413.8130703, 3837284687.76671, 3868480622.1475315, 3896423930.990998, 3927452076.8247747, 3960268295.21926], [3812234475.7476926, 3834775781.3792953, 3871218279.1955686, 3903256121.8292766, 3931965441.319019, 3963857432.021855, 3997602600.664555], [3851041250.6037593, 3874282193.8467417, 3911873775.855224, 3944940330.692983, 3974586338.563267, 4007535461.4948077, 4042418387.8751664], [3885110665.197428, 3908977753.3154984, 3947598489.811854, 3981587201.738389, 4012073536.719446, 4045971792.670191, 4081877126.275302], [3932150474.3039794, 3956900596.6532035, 3996973952.6763287, 4032265553.4764066, 4063940218.628958, 4099181873.5967073, 4136535736.6470194], [3968069568.5739303, 3993508579.1445804, 4034716170.901306, 4071026137.5169234, 4103630480.530412, 4139924103.6360717, 4178413408.407321], [4012472796.176934, 4038781102.4946117, 4081421195.9870486, 4119018619.015378, 4152799357.178591, 4190425332.030549, 4230354145.3553643], [4050810156.6264524, 4077884906.691629, 4121789141.895881, 4160523897.982278, 4195344835.2506247, 4234150028.5538154, 4275354226.3953195]], [[3765507656.454009, 3787225506.9428606, 3822316744.0589733, 3851001854.504825, 3876786781.37217, 3907344482.180795, 3939655096.190188], [3797556643.5068145, 3819837063.5432773, 3855851318.5293665, 3885303924.7263365, 3911788800.737879, 3943188429.9321756, 3976404043.0530176], [3835912385.0522704, 3858878862.332692, 3896019552.369992, 3926409557.361726, 3953749930.3532286, 3986179338.196568, 4020502781.3199043], [3869578335.0151076, 3893158573.0264425, 3931307741.8230886, 3962537687.7578006, 3990645168.5957327, 4023998655.6212735, 4059317061.4820065], [3916049451.666826, 3940494893.2066946, 3980066877.406292, 4012482976.156554, 4041674638.7978683, 4076335273.0234632, 4113062443.3552094], [3951525130.4940724, 3976645255.83425, 4017327704.1050797, 4050670461.333577, 4080709832.2519355, 4116393407.578622, 4154224134.9339957], [3995369120.4530654, 4021340253.642638, 4063424561.5369225, 4097938259.56845, 4129049693.7299824, 4166028060.8764973, 4205256982.104535], [4033213685.357063, 4059934805.163505, 4103255645.949654, 4138803218.6869607, 4170862038.319504, 4208985647.112439, 4249452525.6990495]]]
beta = 0.249672685056289
curve_before = [-6.25e-11, -6e-11, -5.75e-11, -5.5000000000000004e-11, -5.25e-11, -5e-11, -4.7500000000000004e-11, -4.5e-11, -4.25e-11, -4.0000000000000004e-11, -3.75e-11, -3.5e-11, -3.2500000000000004e-11, -3e-11, -2.7500000000000002e-11, -2.4999999999999998e-11, -2.25e-11, -2.0000000000000002e-11, -1.7499999999999998e-11, -1.5e-11, -1.2499999999999996e-11, -9.999999999999998e-12, -7.5e-12, -4.999999999999996e-12, -2.5000000000000043e-12, 0.0, 2.5000000000000043e-12, 5.0000000000000086e-12, 7.5e-12, 1.0000000000000004e-11, 1.2500000000000009e-11, 1.5e-11, 1.7500000000000004e-11, 2.000000000000001e-11, 2.25e-11, 2.5000000000000004e-11, 2.750000000000001e-11, 3e-11, 3.2500000000000004e-11, 3.500000000000001e-11, 3.750000000000001e-11, 4.0000000000000004e-11, 4.250000000000001e-11, 4.500000000000001e-11, 4.7500000000000004e-11, 5.000000000000001e-11, 5.250000000000001e-11, 5.5000000000000004e-11, 5.7499999999999995e-11, 6.000000000000001e-11, 6.25e-11]
curve_after = [-6.302054916586479e-11, -5.965062714557839e-11, -5.634168025943881e-11, -5.3109171730745574e-11, -4.9964690024267406e-11, -4.6915763804114405e-11, -4.3965908781351544e-11, -4.1114895308592176e-11, -3.8359212203687766e-11, -3.569269057155209e-11, -3.3107242068374685e-11, -3.0593659690410144e-11, -2.8142426156860147e-11, -2.5744475467944543e-11, -2.339185720734943e-11, -2.1078260355762178e-11, -1.879936331977373e-11, -1.6552988916124384e-11, -1.4339056411242262e-11, -1.2159336543396236e-11, -1.0017028863770212e-11, -7.91619286458927e-12, -5.86107443954464e-12, -3.8553765969568705e-12, -1.9015275433796855e-12, 0.0, 1.851267149694397e-12, 3.657299888444968e-12, 5.426336846853901e-12, 7.169869381051407e-12, 8.902462632260725e-12, 1.064136024667631e-11, 1.2405889393405349e-11, 1.4216695761452158e-11, 1.609484951648519e-11, 1.8060872034684972e-11, 2.0133739037607152e-11, 2.2329918150785067e-11, 2.4662497734570268e-11, 2.7140459146655374e-11, 2.976813666997764e-11, 3.254489865813015e-11, 3.5465070666666905e-11, 3.85181072384235e-11, 4.168900446273999e-11, 4.4958931329420274e-11, 4.8306045118052397e-11, 5.1706445389715183e-11, 5.5135213237734505e-11, 5.856747779147021e-11, 6.19794508341352e-11]
detector_slope = -11851168252.68536
detector_offset = -9.55015625838571e-13
strobe_delay = 3.1481129470788202e-12
switch_pull = -6.727110550096284e-13
pfd_current = 0.00010120110669532417
track_gm = [1.564805459843864e-06, 2.1809317955671516e-06, 2.9711971093152615e-06, 3.26741846574884e-06]
filter_r = 16709.57708312604
filter_c1 = 8.926195471746179e-12
filter_c2 = 6.156635719622427e-13
vcm = 0.942541
search_window = 0.13
track_limit = 0.3
