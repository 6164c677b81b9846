# Inputs of the logic bench. The filter is the lpf cell's, the hold levels are bias_ref's at tt as
# built, and the cores' load is the loop bench's tuning run at tt (C_fast, C_ch and R_ch of the
# varactor channels). The pump gives 450 uA at ICP code 4. The tuning curves are typed to resemble
# the first loop's at tt:
# band steps of 58 MHz (band 0) to 27 MHz (band 15), about 105 MHz of fine range over
# 0.30 to 0.80 V, Kvco from 225 MHz/V (band 0) to 195 MHz/V (band 15) at VMID, and 4.0 GHz
# between bands 6 and 7.

[loop]
icp_ua = 450.0
r1_ohm = 4670.0
c1_pf = 75.0
c2_pf = 1.75
r3_ohm = 2000.0
c3_pf = 0.1
c_load_pf = 0.024
r_ch_ohm = 2471.0
c_ch_pf = 1.271
kvco_mhz_per_v = 213.0

[levels]
vmidl = 0.420
vmid = 0.55
vmidh = 0.651

[curve]
vtune = [0.10, 0.30, 0.425, 0.55, 0.675, 0.80, 1.00]

[curve.bands]
0 = [4228.5, 4264.4, 4290.9, 4318.8, 4346.7, 4373.2, 4409.1]
1 = [4171.3, 4206.9, 4233.1, 4260.8, 4288.4, 4314.7, 4350.3]
2 = [4116.3, 4151.6, 4177.6, 4205.0, 4232.4, 4258.4, 4293.7]
3 = [4063.5, 4098.5, 4124.3, 4151.4, 4178.6, 4204.4, 4239.3]
4 = [4013.0, 4047.6, 4073.2, 4100.1, 4127.0, 4152.5, 4187.2]
5 = [3964.6, 3999.0, 4024.3, 4050.9, 4077.6, 4102.9, 4137.2]
6 = [3918.5, 3952.5, 3977.6, 4004.0, 4030.4, 4055.5, 4089.5]
7 = [3874.6, 3908.3, 3933.1, 3959.3, 3985.4, 4010.3, 4044.0]
8 = [3832.9, 3866.3, 3890.9, 3916.8, 3942.7, 3967.3, 4000.7]
9 = [3793.4, 3826.5, 3850.8, 3876.5, 3902.2, 3926.5, 3959.6]
10 = [3756.1, 3788.9, 3813.0, 3838.4, 3863.8, 3888.0, 3920.7]
11 = [3721.1, 3753.5, 3777.4, 3802.6, 3827.7, 3851.6, 3884.1]
12 = [3688.2, 3720.4, 3744.0, 3768.9, 3793.8, 3817.5, 3849.6]
13 = [3657.6, 3689.4, 3712.8, 3737.5, 3762.2, 3785.6, 3817.4]
14 = [3629.2, 3660.7, 3683.9, 3708.3, 3732.7, 3755.9, 3787.4]
15 = [3603.0, 3634.2, 3657.1, 3681.3, 3705.5, 3728.4, 3759.6]

[cold_start]
lock_limit_cycles = 40000

# 4.0 GHz moved across the step below band 6 in tenths of that step, at both Kvco extremes
[sweep]
band = 6
step_fractions = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
kvco_scales = [0.88, 1.12]
vtune_window = [0.30, 0.80]
step_limit = 0.7

# every band below 4.0 GHz, then every band above it
[no_band]
offsets_mhz = [-420.0, 700.0]
expected_bands = [0, 15]

# a chord far too flat, then far too steep
[gain_fail]
kvco_scales = [0.35, 2.2]
expected_icp = [7, 0]

# after lock the band's curve drops over the ramp until its top is 1 % under 4.0 GHz
[drift]
hold_cycles = 2000
error = 0.01
ramp_cycles = 4000
settle_cycles = 3000

[rotation]
starts = [["reverse"], ["upper"], ["reverse", "reverse", "reverse"]]
expected_tries = [2, 2, 3]
expected_fail = [0, 0, 1]

# The first divider runs free at 2.181 GHz with PH0 stopped and at 2.216 GHz with the doubled mode
# at 8.6 GHz at its input (rot_det bench and upper-mode runs at tt), the counts of a 4.362 and a
# 4.432 GHz ring. The quarter-locked start follows a good lock and a new START.
[ring_faults]
dead = ["dead", "dead", "dead"]
free_upper = ["free_upper", "free_upper", "free_upper"]
locked_upper = ["good", "locked_upper", "locked_upper", "locked_upper"]
free_ghz = {dead = 4.362, free_upper = 4.432}

[registers]
override_band = 5
override_icp = 2

# skews in degrees on PH0 to PH7, so that the spacings differ by 5 degrees or more both ways
[monitor]
skews_deg = [0.0, 5.0, 0.0, 0.0, -6.0, 0.0, 3.0, 0.0]
curvature = 0.1
offset_codes = 1.3
limit_deg = 2.0

[frequency_monitor]
lengths = [16, 4]
