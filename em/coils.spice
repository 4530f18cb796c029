* Spirals solved by make em beside the test cells, drawn as em/coils.tcl lists them (written by cells/spirals.tcl)
* em_1t_60: w = 5 um, s = 2.1 um, d = 60 um, 1 turns, 40 um leads
.subckt em_1t_60 LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=60u nr_r=1 lead_a=40u lead_b=44.75u ls=1.53895e-10 rdc=0.688893 rskin=17.0157 lskin=5.41625e-11 cp=6.78757e-16 cps=1.89389e-15 ca=1.22952e-14 cb=1.28871e-14 csa=1.35684e-15 csb=1.42216e-15 rsa=22541.7 rsb=21506.4 cga=4.22e-16 cgb=4.22e-16
.ends em_1t_60
* em_1t_200: w = 5 um, s = 2.1 um, d = 200 um, 1 turns, 40 um leads
.subckt em_1t_200 LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=200u nr_r=1 lead_a=40u lead_b=44.75u ls=5.72868e-10 rdc=1.70952 rskin=33.3356 lskin=1.0611e-10 cp=8.09855e-16 cps=5.21719e-15 ca=3.07764e-14 cb=3.08317e-14 csa=1.38825e-15 csb=1.39075e-15 rsa=22031.7 rsb=21992.1 cga=4.22e-16 cgb=4.22e-16
.ends em_1t_200
* em_2t_60: w = 5 um, s = 2.1 um, d = 60 um, 2 turns, 40 um leads
.subckt em_2t_60 LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=60u nr_r=2 lead_a=40u lead_b=51.85u ls=4.80726e-10 rdc=1.32694 rskin=4812.1 lskin=1.53174e-09 cp=4.4415e-15 cps=3.43122e-15 ca=1.97882e-14 cb=2.09601e-14 csa=1.53845e-15 csb=1.62955e-15 rsa=20311.9 rsb=19176.3 cga=4.735e-16 cgb=4.735e-16
.ends em_2t_60
* em_2t_150: w = 5 um, s = 2.1 um, d = 150 um, 2 turns, 40 um leads
.subckt em_2t_150 LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=150u nr_r=2 lead_a=40u lead_b=51.85u ls=1.36781e-09 rdc=2.63918 rskin=10230.9 lskin=3.2566e-09 cp=1.09269e-14 cps=6.71254e-15 ca=3.88282e-14 cb=3.94559e-14 csa=1.5713e-15 csb=1.5967e-15 rsa=19887.2 rsb=19570.8 cga=4.735e-16 cgb=4.735e-16
.ends em_2t_150
* em_3t_60: w = 5 um, s = 2.1 um, d = 60 um, 3 turns, 40 um leads
.subckt em_3t_60 LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=60u nr_r=3 lead_a=40u lead_b=58.95u ls=1.00651e-09 rdc=2.07948 rskin=174.827 lskin=4.17368e-10 cp=6.00081e-15 cps=5.57074e-15 ca=2.89193e-14 cb=3.00146e-14 csa=1.55456e-15 csb=1.61344e-15 rsa=20101.4 rsb=19367.8 cga=4.735e-16 cgb=4.735e-16
.ends em_3t_60
* em_3t_120: w = 5 um, s = 2.1 um, d = 120 um, 3 turns, 40 um leads
.subckt em_3t_120 LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=120u nr_r=3 lead_a=40u lead_b=58.95u ls=2.17552e-09 rdc=3.39177 rskin=346.808 lskin=8.27944e-10 cp=1.06528e-14 cps=8.81628e-15 ca=4.64207e-14 cb=4.69513e-14 csa=1.575e-15 csb=1.593e-15 rsa=19840.5 rsb=19616.3 cga=4.735e-16 cgb=4.735e-16
.ends em_3t_120
* em_wide_85: w = 8 um, s = 5 um, d = 85 um, 2 turns, 40 um leads
.subckt em_wide_85 LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=5u d=85u nr_r=2 lead_a=40u lead_b=61u ls=6.50041e-10 rdc=1.15969 rskin=2.54174 lskin=4.44983e-11 cp=4.37582e-15 cps=5.40917e-15 ca=3.18265e-14 cb=3.38744e-14 csa=2.0607e-15 csb=2.1933e-15 rsa=15858.8 rsb=14900.1 cga=6.12e-16 cgb=6.12e-16
.ends em_wide_85
* em_wide_150: w = 8 um, s = 5 um, d = 150 um, 2 turns, 40 um leads
.subckt em_wide_150 LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=5u d=150u nr_r=2 lead_a=40u lead_b=61u ls=1.22244e-09 rdc=1.752 rskin=4.31992 lskin=7.5629e-11 cp=7.49232e-15 cps=8.14561e-15 ca=4.77974e-14 cb=4.91883e-14 csa=2.0965e-15 csb=2.1575e-15 rsa=15588.1 rsb=15147.3 cga=6.12e-16 cgb=6.12e-16
.ends em_wide_150
* em_wide_200: w = 8 um, s = 5 um, d = 200 um, 2 turns, 40 um leads
.subckt em_wide_200 LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=5u d=200u nr_r=2 lead_a=40u lead_b=61u ls=1.70267e-09 rdc=2.20764 rskin=6.85462 lskin=1.20004e-10 cp=9.85328e-15 cps=1.01977e-14 ca=5.99589e-14 cb=6.10925e-14 csa=2.10708e-15 csb=2.14692e-15 rsa=15509.8 rsb=15222 cga=6.12e-16 cgb=6.12e-16
.ends em_wide_200
