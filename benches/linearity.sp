sink current against code at 1.5 V
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../build/netlist/bias.spice
.include ../build/netlist/dac.spice
.include ../build/netlist/core.spice
.param vdd=3.3 vddl=1.2
.csparam vlogic={vddl}
.options method=trap reltol=1e-4 trtol=100 rshunt=1e12

* supplies and reference
vddh vddh 0 {vdd}
vlog vdd 0 {vddl}
iref 0 iref 5u
ven en_drive 0 {vddl}
ren en_drive en 1k
vpwr pwr_drive 0 {vdd}
rpwr pwr_drive pwr_ok 1k

* Codes 1 to 255 step up in one transient, each held for 0.7 us + 5 us/sqrt(code) because the
* replica's gate pole falls with the code. The end of each hold is within 0.03 LSB of the operating
* point. A DC sweep or an operating point per code is not used: once a DAC bit switches, Newton no
* longer converges from the last solution and every code falls back to gmin stepping (4 s a code).
* Only the settled ends are sampled, so the trapezoidal rule runs with a loose truncation tolerance.

vc0 code0_drive 0 pwl(0.000u {vddl} 5.700u {vddl} 5.710u 0 9.936u 0 9.946u {vddl} 13.522u {vddl}
+ 13.532u 0 16.722u 0 16.732u {vddl} 19.658u {vddl} 19.668u 0 22.400u 0
+ 22.410u {vddl} 24.989u {vddl} 24.999u 0 27.457u 0 27.467u {vddl} 29.824u {vddl}
+ 29.834u 0 32.105u 0 32.115u {vddl} 34.313u {vddl} 34.323u 0 36.456u 0
+ 36.466u {vddl} 38.543u {vddl} 38.553u 0 40.579u 0 40.589u {vddl} 42.570u {vddl}
+ 42.580u 0 44.520u 0 44.530u {vddl} 46.433u {vddl} 46.443u 0 48.311u 0
+ 48.321u {vddl} 50.158u {vddl} 50.168u 0 51.976u 0 51.986u {vddl} 53.767u {vddl}
+ 53.777u 0 55.533u 0 55.543u {vddl} 57.276u {vddl} 57.286u 0 58.997u 0
+ 59.007u {vddl} 60.697u {vddl} 60.707u 0 62.377u 0 62.387u {vddl} 64.039u {vddl}
+ 64.049u 0 65.684u 0 65.694u {vddl} 67.313u {vddl} 67.323u 0 68.926u 0
+ 68.936u {vddl} 70.524u {vddl} 70.534u 0 72.108u 0 72.118u {vddl} 73.678u {vddl}
+ 73.688u 0 75.235u 0 75.245u {vddl} 76.781u {vddl} 76.791u 0 78.314u 0
+ 78.324u {vddl} 79.836u {vddl} 79.846u 0 81.347u 0 81.357u {vddl} 82.848u {vddl}
+ 82.858u 0 84.338u 0 84.348u {vddl} 85.819u {vddl} 85.829u 0 87.291u 0
+ 87.301u {vddl} 88.753u {vddl} 88.763u 0 90.207u 0 90.217u {vddl} 91.652u {vddl}
+ 91.662u 0 93.089u 0 93.099u {vddl} 94.519u {vddl} 94.529u 0 95.940u 0
+ 95.950u {vddl} 97.355u {vddl} 97.365u 0 98.762u 0 98.772u {vddl} 100.162u {vddl}
+ 100.172u 0 101.555u 0 101.565u {vddl} 102.942u {vddl} 102.952u 0 104.323u 0
+ 104.333u {vddl} 105.697u {vddl} 105.707u 0 107.065u 0 107.075u {vddl} 108.427u {vddl}
+ 108.437u 0 109.784u 0 109.794u {vddl} 111.135u {vddl} 111.145u 0 112.480u 0
+ 112.490u {vddl} 113.820u {vddl} 113.830u 0 115.155u 0 115.165u {vddl} 116.485u {vddl}
+ 116.495u 0 117.810u 0 117.820u {vddl} 119.130u {vddl} 119.140u 0 120.446u 0
+ 120.456u {vddl} 121.757u {vddl} 121.767u 0 123.063u 0 123.073u {vddl} 124.365u {vddl}
+ 124.375u 0 125.663u 0 125.673u {vddl} 126.956u {vddl} 126.966u 0 128.245u 0
+ 128.255u {vddl} 129.531u {vddl} 129.541u 0 130.812u 0 130.822u {vddl} 132.089u {vddl}
+ 132.099u 0 133.363u 0 133.373u {vddl} 134.632u {vddl} 134.642u 0 135.899u 0
+ 135.909u {vddl} 137.161u {vddl} 137.171u 0 138.420u 0 138.430u {vddl} 139.676u {vddl}
+ 139.686u 0 140.928u 0 140.938u {vddl} 142.177u {vddl} 142.187u 0 143.422u 0
+ 143.432u {vddl} 144.665u {vddl} 144.675u 0 145.904u 0 145.914u {vddl} 147.140u {vddl}
+ 147.150u 0 148.373u 0 148.383u {vddl} 149.603u {vddl} 149.613u 0 150.830u 0
+ 150.840u {vddl} 152.054u {vddl} 152.064u 0 153.275u 0 153.285u {vddl} 154.494u {vddl}
+ 154.504u 0 155.709u 0 155.719u {vddl} 156.922u {vddl} 156.932u 0 158.133u 0
+ 158.143u {vddl} 159.340u {vddl} 159.350u 0 160.546u 0 160.556u {vddl} 161.748u {vddl}
+ 161.758u 0 162.948u 0 162.958u {vddl} 164.146u {vddl} 164.156u 0 165.341u 0
+ 165.351u {vddl} 166.533u {vddl} 166.543u 0 167.724u 0 167.734u {vddl} 168.912u {vddl}
+ 168.922u 0 170.097u 0 170.107u {vddl} 171.281u {vddl} 171.291u 0 172.462u 0
+ 172.472u {vddl} 173.641u {vddl} 173.651u 0 174.817u 0 174.827u {vddl} 175.992u {vddl}
+ 176.002u 0 177.164u 0 177.174u {vddl} 178.335u {vddl} 178.345u 0 179.503u 0
+ 179.513u {vddl} 180.669u {vddl} 180.679u 0 181.833u 0 181.843u {vddl} 182.996u {vddl}
+ 183.006u 0 184.156u 0 184.166u {vddl} 185.314u {vddl} 185.324u 0 186.471u 0
+ 186.481u {vddl} 187.625u {vddl} 187.635u 0 188.778u 0 188.788u {vddl} 189.929u {vddl}
+ 189.939u 0 191.078u 0 191.088u {vddl} 192.225u {vddl} 192.235u 0 193.371u 0
+ 193.381u {vddl} 194.514u {vddl} 194.524u 0 195.656u 0 195.666u {vddl} 196.796u {vddl}
+ 196.806u 0 197.935u 0 197.945u {vddl} 199.072u {vddl} 199.082u 0 200.207u 0
+ 200.217u {vddl} 201.340u {vddl} 201.350u 0 202.472u 0 202.482u {vddl} 203.603u {vddl}
+ 203.613u 0 204.732u 0 204.742u {vddl} 205.859u {vddl} 205.869u 0 206.984u 0
+ 206.994u {vddl} 208.108u {vddl} 208.118u 0 209.231u 0 209.241u {vddl} 210.352u {vddl}
+ 210.362u 0 211.472u 0 211.482u {vddl} 212.590u {vddl} 212.600u 0 213.706u 0
+ 213.716u {vddl} 214.822u {vddl} 214.832u 0 215.935u 0 215.945u {vddl} 217.048u {vddl}
+ 217.058u 0 218.159u 0 218.169u {vddl} 219.268u {vddl} 219.278u 0 220.377u 0
+ 220.387u {vddl} 221.484u {vddl} 221.494u 0 222.589u 0 222.599u {vddl} 223.693u {vddl}
+ 223.703u 0 224.796u 0 224.806u {vddl} 225.898u {vddl} 225.908u 0 226.998u 0
+ 227.008u {vddl} 228.097u {vddl} 228.107u 0 229.195u 0 229.205u {vddl} 230.292u {vddl}
+ 230.302u 0 231.387u 0 231.397u {vddl} 232.481u {vddl} 232.491u 0 233.574u 0
+ 233.584u {vddl} 234.665u {vddl} 234.675u 0 235.756u 0 235.766u {vddl} 236.845u {vddl}
+ 236.855u 0 237.933u 0 237.943u {vddl} 239.020u {vddl} 239.030u 0 240.106u 0
+ 240.116u {vddl} 241.190u {vddl} 241.200u 0 242.274u 0 242.284u {vddl} 243.356u {vddl}
+ 243.366u 0 244.438u 0 244.448u {vddl} 245.518u {vddl} 245.528u 0 246.597u 0
+ 246.607u {vddl} 247.675u {vddl} 247.685u 0 248.752u 0 248.762u {vddl} 249.827u {vddl}
+ 249.837u 0 250.902u 0 250.912u {vddl} 251.976u {vddl} 251.986u 0 253.049u 0
+ 253.059u {vddl} 254.120u {vddl} 254.130u 0 255.191u 0 255.201u {vddl} 256.260u {vddl}
+ 256.270u 0 257.329u 0 257.339u {vddl} 258.397u {vddl} 258.407u 0 259.463u 0
+ 259.473u {vddl} 260.529u {vddl} 260.539u 0 261.594u 0 261.604u {vddl} 262.657u {vddl}
+ 262.667u 0 263.720u 0 263.730u {vddl} 264.782u {vddl} 264.792u 0 265.843u 0
+ 265.853u {vddl} 266.903u {vddl} 266.913u 0 267.962u 0 267.972u {vddl} 269.020u {vddl}
+ 269.030u 0 270.077u 0 270.087u {vddl} 271.133u {vddl} 271.143u 0 272.188u 0
+ 272.198u {vddl} 273.243u {vddl} 273.253u 0 274.296u 0 274.306u {vddl} 275.349u {vddl}
+ 275.359u 0 276.401u 0 276.411u {vddl} 277.452u {vddl} 277.462u 0 278.502u 0
+ 278.512u {vddl} 279.551u {vddl} 279.561u 0 280.599u 0 280.609u {vddl} 281.647u {vddl}
+ 281.657u 0 282.694u 0 282.704u {vddl} 283.739u {vddl} 283.749u 0 284.784u 0
+ 284.794u {vddl} 285.829u {vddl} 285.839u 0 286.872u 0 286.882u {vddl} 287.915u {vddl}
+ 287.925u 0 288.956u 0 288.966u {vddl} 289.997u {vddl} 290.007u 0 291.038u 0
+ 291.048u {vddl} 292.077u {vddl} 292.087u 0 293.116u 0 293.126u {vddl} 294.154u {vddl}
+ 294.164u 0 295.191u 0 295.201u {vddl} 296.227u {vddl} 296.237u 0 297.263u 0
+ 297.273u {vddl} 298.297u {vddl} 298.307u 0 299.331u 0 299.341u {vddl} 300.365u {vddl}
+ 300.375u 0 301.397u 0 301.407u {vddl} 302.429u {vddl} 302.439u 0 303.460u 0
+ 303.470u {vddl} 304.491u {vddl} 304.501u 0 305.521u 0 305.531u {vddl} 306.549u {vddl}
+ 306.559u 0 307.578u 0 307.588u {vddl} 308.605u {vddl} 308.615u 0 309.632u 0
+ 309.642u {vddl} 310.658u {vddl} 310.668u 0 311.684u 0 311.694u {vddl} 312.709u {vddl}
+ 312.719u 0 313.733u 0 313.743u {vddl} 314.756u {vddl} 314.766u 0 315.779u 0
+ 315.789u {vddl} 316.801u {vddl} 316.811u 0 317.822u 0 317.832u {vddl} 318.843u {vddl}
+ 318.853u 0 319.863u 0 319.873u {vddl} 320.883u {vddl} 320.893u 0 321.901u 0
+ 321.911u {vddl} 322.920u {vddl} 322.930u 0 323.937u 0 323.947u {vddl} 324.954u {vddl}
+ 324.964u 0 325.970u 0 325.980u {vddl} 326.986u {vddl} 326.996u 0 328.001u 0
+ 328.011u {vddl} 329.015u {vddl} 329.025u 0 330.029u 0 330.039u {vddl})
vzero code0_drive code0_held 0
rc0 code0_held code0 1k
vc1 code1_drive 0 pwl(0.000u 0 5.700u 0 5.710u {vddl} 13.522u {vddl} 13.532u 0 19.658u 0
+ 19.668u {vddl} 24.989u {vddl} 24.999u 0 29.824u 0 29.834u {vddl} 34.313u {vddl}
+ 34.323u 0 38.543u 0 38.553u {vddl} 42.570u {vddl} 42.580u 0 46.433u 0
+ 46.443u {vddl} 50.158u {vddl} 50.168u 0 53.767u 0 53.777u {vddl} 57.276u {vddl}
+ 57.286u 0 60.697u 0 60.707u {vddl} 64.039u {vddl} 64.049u 0 67.313u 0
+ 67.323u {vddl} 70.524u {vddl} 70.534u 0 73.678u 0 73.688u {vddl} 76.781u {vddl}
+ 76.791u 0 79.836u 0 79.846u {vddl} 82.848u {vddl} 82.858u 0 85.819u 0
+ 85.829u {vddl} 88.753u {vddl} 88.763u 0 91.652u 0 91.662u {vddl} 94.519u {vddl}
+ 94.529u 0 97.355u 0 97.365u {vddl} 100.162u {vddl} 100.172u 0 102.942u 0
+ 102.952u {vddl} 105.697u {vddl} 105.707u 0 108.427u 0 108.437u {vddl} 111.135u {vddl}
+ 111.145u 0 113.820u 0 113.830u {vddl} 116.485u {vddl} 116.495u 0 119.130u 0
+ 119.140u {vddl} 121.757u {vddl} 121.767u 0 124.365u 0 124.375u {vddl} 126.956u {vddl}
+ 126.966u 0 129.531u 0 129.541u {vddl} 132.089u {vddl} 132.099u 0 134.632u 0
+ 134.642u {vddl} 137.161u {vddl} 137.171u 0 139.676u 0 139.686u {vddl} 142.177u {vddl}
+ 142.187u 0 144.665u 0 144.675u {vddl} 147.140u {vddl} 147.150u 0 149.603u 0
+ 149.613u {vddl} 152.054u {vddl} 152.064u 0 154.494u 0 154.504u {vddl} 156.922u {vddl}
+ 156.932u 0 159.340u 0 159.350u {vddl} 161.748u {vddl} 161.758u 0 164.146u 0
+ 164.156u {vddl} 166.533u {vddl} 166.543u 0 168.912u 0 168.922u {vddl} 171.281u {vddl}
+ 171.291u 0 173.641u 0 173.651u {vddl} 175.992u {vddl} 176.002u 0 178.335u 0
+ 178.345u {vddl} 180.669u {vddl} 180.679u 0 182.996u 0 183.006u {vddl} 185.314u {vddl}
+ 185.324u 0 187.625u 0 187.635u {vddl} 189.929u {vddl} 189.939u 0 192.225u 0
+ 192.235u {vddl} 194.514u {vddl} 194.524u 0 196.796u 0 196.806u {vddl} 199.072u {vddl}
+ 199.082u 0 201.340u 0 201.350u {vddl} 203.603u {vddl} 203.613u 0 205.859u 0
+ 205.869u {vddl} 208.108u {vddl} 208.118u 0 210.352u 0 210.362u {vddl} 212.590u {vddl}
+ 212.600u 0 214.822u 0 214.832u {vddl} 217.048u {vddl} 217.058u 0 219.268u 0
+ 219.278u {vddl} 221.484u {vddl} 221.494u 0 223.693u 0 223.703u {vddl} 225.898u {vddl}
+ 225.908u 0 228.097u 0 228.107u {vddl} 230.292u {vddl} 230.302u 0 232.481u 0
+ 232.491u {vddl} 234.665u {vddl} 234.675u 0 236.845u 0 236.855u {vddl} 239.020u {vddl}
+ 239.030u 0 241.190u 0 241.200u {vddl} 243.356u {vddl} 243.366u 0 245.518u 0
+ 245.528u {vddl} 247.675u {vddl} 247.685u 0 249.827u 0 249.837u {vddl} 251.976u {vddl}
+ 251.986u 0 254.120u 0 254.130u {vddl} 256.260u {vddl} 256.270u 0 258.397u 0
+ 258.407u {vddl} 260.529u {vddl} 260.539u 0 262.657u 0 262.667u {vddl} 264.782u {vddl}
+ 264.792u 0 266.903u 0 266.913u {vddl} 269.020u {vddl} 269.030u 0 271.133u 0
+ 271.143u {vddl} 273.243u {vddl} 273.253u 0 275.349u 0 275.359u {vddl} 277.452u {vddl}
+ 277.462u 0 279.551u 0 279.561u {vddl} 281.647u {vddl} 281.657u 0 283.739u 0
+ 283.749u {vddl} 285.829u {vddl} 285.839u 0 287.915u 0 287.925u {vddl} 289.997u {vddl}
+ 290.007u 0 292.077u 0 292.087u {vddl} 294.154u {vddl} 294.164u 0 296.227u 0
+ 296.237u {vddl} 298.297u {vddl} 298.307u 0 300.365u 0 300.375u {vddl} 302.429u {vddl}
+ 302.439u 0 304.491u 0 304.501u {vddl} 306.549u {vddl} 306.559u 0 308.605u 0
+ 308.615u {vddl} 310.658u {vddl} 310.668u 0 312.709u 0 312.719u {vddl} 314.756u {vddl}
+ 314.766u 0 316.801u 0 316.811u {vddl} 318.843u {vddl} 318.853u 0 320.883u 0
+ 320.893u {vddl} 322.920u {vddl} 322.930u 0 324.954u 0 324.964u {vddl} 326.986u {vddl}
+ 326.996u 0 329.015u 0 329.025u {vddl})
rc1 code1_drive code1 1k
vc2 code2_drive 0 pwl(0.000u 0 13.522u 0 13.532u {vddl} 24.989u {vddl} 24.999u 0 34.313u 0
+ 34.323u {vddl} 42.570u {vddl} 42.580u 0 50.158u 0 50.168u {vddl} 57.276u {vddl}
+ 57.286u 0 64.039u 0 64.049u {vddl} 70.524u {vddl} 70.534u 0 76.781u 0
+ 76.791u {vddl} 82.848u {vddl} 82.858u 0 88.753u 0 88.763u {vddl} 94.519u {vddl}
+ 94.529u 0 100.162u 0 100.172u {vddl} 105.697u {vddl} 105.707u 0 111.135u 0
+ 111.145u {vddl} 116.485u {vddl} 116.495u 0 121.757u 0 121.767u {vddl} 126.956u {vddl}
+ 126.966u 0 132.089u 0 132.099u {vddl} 137.161u {vddl} 137.171u 0 142.177u 0
+ 142.187u {vddl} 147.140u {vddl} 147.150u 0 152.054u 0 152.064u {vddl} 156.922u {vddl}
+ 156.932u 0 161.748u 0 161.758u {vddl} 166.533u {vddl} 166.543u 0 171.281u 0
+ 171.291u {vddl} 175.992u {vddl} 176.002u 0 180.669u 0 180.679u {vddl} 185.314u {vddl}
+ 185.324u 0 189.929u 0 189.939u {vddl} 194.514u {vddl} 194.524u 0 199.072u 0
+ 199.082u {vddl} 203.603u {vddl} 203.613u 0 208.108u 0 208.118u {vddl} 212.590u {vddl}
+ 212.600u 0 217.048u 0 217.058u {vddl} 221.484u {vddl} 221.494u 0 225.898u 0
+ 225.908u {vddl} 230.292u {vddl} 230.302u 0 234.665u 0 234.675u {vddl} 239.020u {vddl}
+ 239.030u 0 243.356u 0 243.366u {vddl} 247.675u {vddl} 247.685u 0 251.976u 0
+ 251.986u {vddl} 256.260u {vddl} 256.270u 0 260.529u 0 260.539u {vddl} 264.782u {vddl}
+ 264.792u 0 269.020u 0 269.030u {vddl} 273.243u {vddl} 273.253u 0 277.452u 0
+ 277.462u {vddl} 281.647u {vddl} 281.657u 0 285.829u 0 285.839u {vddl} 289.997u {vddl}
+ 290.007u 0 294.154u 0 294.164u {vddl} 298.297u {vddl} 298.307u 0 302.429u 0
+ 302.439u {vddl} 306.549u {vddl} 306.559u 0 310.658u 0 310.668u {vddl} 314.756u {vddl}
+ 314.766u 0 318.843u 0 318.853u {vddl} 322.920u {vddl} 322.930u 0 326.986u 0
+ 326.996u {vddl})
rc2 code2_drive code2 1k
vc3 code3_drive 0 pwl(0.000u 0 24.989u 0 24.999u {vddl} 42.570u {vddl} 42.580u 0 57.276u 0
+ 57.286u {vddl} 70.524u {vddl} 70.534u 0 82.848u 0 82.858u {vddl} 94.519u {vddl}
+ 94.529u 0 105.697u 0 105.707u {vddl} 116.485u {vddl} 116.495u 0 126.956u 0
+ 126.966u {vddl} 137.161u {vddl} 137.171u 0 147.140u 0 147.150u {vddl} 156.922u {vddl}
+ 156.932u 0 166.533u 0 166.543u {vddl} 175.992u {vddl} 176.002u 0 185.314u 0
+ 185.324u {vddl} 194.514u {vddl} 194.524u 0 203.603u 0 203.613u {vddl} 212.590u {vddl}
+ 212.600u 0 221.484u 0 221.494u {vddl} 230.292u {vddl} 230.302u 0 239.020u 0
+ 239.030u {vddl} 247.675u {vddl} 247.685u 0 256.260u 0 256.270u {vddl} 264.782u {vddl}
+ 264.792u 0 273.243u 0 273.253u {vddl} 281.647u {vddl} 281.657u 0 289.997u 0
+ 290.007u {vddl} 298.297u {vddl} 298.307u 0 306.549u 0 306.559u {vddl} 314.756u {vddl}
+ 314.766u 0 322.920u 0 322.930u {vddl})
rc3 code3_drive code3 1k
vc4 code4_drive 0 pwl(0.000u 0 42.570u 0 42.580u {vddl} 70.524u {vddl} 70.534u 0 94.519u 0
+ 94.529u {vddl} 116.485u {vddl} 116.495u 0 137.161u 0 137.171u {vddl} 156.922u {vddl}
+ 156.932u 0 175.992u 0 176.002u {vddl} 194.514u {vddl} 194.524u 0 212.590u 0
+ 212.600u {vddl} 230.292u {vddl} 230.302u 0 247.675u 0 247.685u {vddl} 264.782u {vddl}
+ 264.792u 0 281.647u 0 281.657u {vddl} 298.297u {vddl} 298.307u 0 314.756u 0
+ 314.766u {vddl})
rc4 code4_drive code4 1k
vc5 code5_drive 0 pwl(0.000u 0 70.524u 0 70.534u {vddl} 116.485u {vddl} 116.495u 0 156.922u 0
+ 156.932u {vddl} 194.514u {vddl} 194.524u 0 230.292u 0 230.302u {vddl} 264.782u {vddl}
+ 264.792u 0 298.297u 0 298.307u {vddl})
rc5 code5_drive code5 1k
vc6 code6_drive 0 pwl(0.000u 0 116.485u 0 116.495u {vddl} 194.514u {vddl} 194.524u 0 264.782u 0
+ 264.792u {vddl})
rc6 code6_drive code6 1k
vc7 code7_drive 0 pwl(0.000u 0 194.514u 0 194.524u {vddl})
rc7 code7_drive code7 1k

xbias iref en pwr_ok vset ib_dac ib_main ib_servo enh vdd vddh 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac enh vdac vdd vddh 0 dac
xcore vdac sink vset ib_main ib_servo enh vddh 0 core

vsink sink 0 1.5

.control
set num_threads=1
save i(vsink)

* code 0 as an operating point, since with no DAC current the gate only leaks down in a transient
let vhigh = vlogic
alter vzero dc = $&vhigh
op
let zero_current = -i(vsink)
set zero_plot = $curplot
alter vzero dc = 0

tran 20n 331.042u 0 2u
let isink = -i(vsink)
let current = vector(256)
let current[0] = {$zero_plot}.zero_current
let k = 1
let stop = 0
while k < 256
  let stop = stop + 0.7u + 5u/sqrt(k)
  meas tran sample find isink at=$&stop
  let current[k] = sample
  let k = k + 1
end

set tran_plot = $curplot
setplot new
let code = vector(256)
let current = {$tran_plot}.current
setscale code
wrdata linearity.txt current
let fs_current_ma = current[255]*1e3
echo "fs_current_ma = $&fs_current_ma"
.endc
.end
