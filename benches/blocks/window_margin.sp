window_margin: the lock detector's window and the loop's zero-charge offset from one sample
* What it measures (transient, trap; benches/window_mc.py reads the LDW, LDC and WMQ lines): the
*   lock detector's window (dilaro_lockdet on the real PFD, as benches/blocks/lockdet_window.sp measures
*   it: pd_ok against fb minus ref, the same sweep, pattern and LDW / LDC lines) and, in the same run,
*   the zero-charge offset of PFD + pump + filter in the tracking gear (as benches/blocks/mdl_pfd.sp
*   measures it: the charge into the filter through a 0 V ammeter over each sweep point's second cycle,
*   [tk - 1 ns, tk + 5.4 ns], a WMQ line each; the zero of the line through the points within 35 ps).
*   The PFD drives the drawn pump's real inputs (its extraction under the project's cells), the pump
*   is fed by dilaro_bias as in the top and drives dilaro_lpf: the four blocks of one mismatch sample
*   in one deck, so that the margin from the zero-charge point to each window edge is that sample's
*   (the issue's sizing of the window against the static-error budget; a separate lockdet_window and
*   mdl_pfd run would draw two unrelated samples).
* The filter starts at 0.9 V (.ic on vctrl, vcp and vc3, as mdl_pfd.sp); the sweep's net charge moves it
*   by a few mV over the run.
* Bench stand-ins (not part of the IP): the ideal supply, the ideal ref and fb clocks (50 ps edges),
*   ideal en, acq, preset and vpreset levels, diode nfets W=12 L=1 on ib_cml and ib_buf (as mdl_pfd.sp),
*   20 fF on pd_ok (as lockdet_window.sp).
.include header.spice
.include cells.spice
.csparam vsup = {vdd}
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
* @fb-begin (written by dilaro.blocks.lockdet_deck)
Vfb fb 0 pwl(0 0
+ {1n+0p} 0 {1n+0p+50p} {vdd} {4.15n+0p+50p} {vdd} {4.15n+0p+100p} 0
+ {7.4n+0p} 0 {7.4n+0p+50p} {vdd} {10.55n+0p+50p} {vdd} {10.55n+0p+100p} 0
+ {13.8n+0p} 0 {13.8n+0p+50p} {vdd} {16.95n+0p+50p} {vdd} {16.95n+0p+100p} 0
+ {20.2n+0p} 0 {20.2n+0p+50p} {vdd} {23.35n+0p+50p} {vdd} {23.35n+0p+100p} 0
+ {26.6n+15.13p} 0 {26.6n+15.13p+50p} {vdd} {29.75n+15.13p+50p} {vdd} {29.75n+15.13p+100p} 0
+ {33n+15.13p} 0 {33n+15.13p+50p} {vdd} {36.15n+15.13p+50p} {vdd} {36.15n+15.13p+100p} 0
+ {39.4n+-15.13p} 0 {39.4n+-15.13p+50p} {vdd} {42.55n+-15.13p+50p} {vdd} {42.55n+-15.13p+100p} 0
+ {45.8n+-15.13p} 0 {45.8n+-15.13p+50p} {vdd} {48.95n+-15.13p+50p} {vdd} {48.95n+-15.13p+100p} 0
+ {52.2n+17.63p} 0 {52.2n+17.63p+50p} {vdd} {55.35n+17.63p+50p} {vdd} {55.35n+17.63p+100p} 0
+ {58.6n+17.63p} 0 {58.6n+17.63p+50p} {vdd} {61.75n+17.63p+50p} {vdd} {61.75n+17.63p+100p} 0
+ {65n+-17.63p} 0 {65n+-17.63p+50p} {vdd} {68.15n+-17.63p+50p} {vdd} {68.15n+-17.63p+100p} 0
+ {71.4n+-17.63p} 0 {71.4n+-17.63p+50p} {vdd} {74.55n+-17.63p+50p} {vdd} {74.55n+-17.63p+100p} 0
+ {77.8n+20.13p} 0 {77.8n+20.13p+50p} {vdd} {80.95n+20.13p+50p} {vdd} {80.95n+20.13p+100p} 0
+ {84.2n+20.13p} 0 {84.2n+20.13p+50p} {vdd} {87.35n+20.13p+50p} {vdd} {87.35n+20.13p+100p} 0
+ {90.6n+-20.13p} 0 {90.6n+-20.13p+50p} {vdd} {93.75n+-20.13p+50p} {vdd} {93.75n+-20.13p+100p} 0
+ {97n+-20.13p} 0 {97n+-20.13p+50p} {vdd} {100.15n+-20.13p+50p} {vdd} {100.15n+-20.13p+100p} 0
+ {103.4n+22.63p} 0 {103.4n+22.63p+50p} {vdd} {106.55n+22.63p+50p} {vdd} {106.55n+22.63p+100p} 0
+ {109.8n+22.63p} 0 {109.8n+22.63p+50p} {vdd} {112.95n+22.63p+50p} {vdd} {112.95n+22.63p+100p} 0
+ {116.2n+-22.63p} 0 {116.2n+-22.63p+50p} {vdd} {119.35n+-22.63p+50p} {vdd} {119.35n+-22.63p+100p} 0
+ {122.6n+-22.63p} 0 {122.6n+-22.63p+50p} {vdd} {125.75n+-22.63p+50p} {vdd} {125.75n+-22.63p+100p} 0
+ {129n+25.13p} 0 {129n+25.13p+50p} {vdd} {132.15n+25.13p+50p} {vdd} {132.15n+25.13p+100p} 0
+ {135.4n+25.13p} 0 {135.4n+25.13p+50p} {vdd} {138.55n+25.13p+50p} {vdd} {138.55n+25.13p+100p} 0
+ {141.8n+-25.13p} 0 {141.8n+-25.13p+50p} {vdd} {144.95n+-25.13p+50p} {vdd} {144.95n+-25.13p+100p} 0
+ {148.2n+-25.13p} 0 {148.2n+-25.13p+50p} {vdd} {151.35n+-25.13p+50p} {vdd} {151.35n+-25.13p+100p} 0
+ {154.6n+27.63p} 0 {154.6n+27.63p+50p} {vdd} {157.75n+27.63p+50p} {vdd} {157.75n+27.63p+100p} 0
+ {161n+27.63p} 0 {161n+27.63p+50p} {vdd} {164.15n+27.63p+50p} {vdd} {164.15n+27.63p+100p} 0
+ {167.4n+-27.63p} 0 {167.4n+-27.63p+50p} {vdd} {170.55n+-27.63p+50p} {vdd} {170.55n+-27.63p+100p} 0
+ {173.8n+-27.63p} 0 {173.8n+-27.63p+50p} {vdd} {176.95n+-27.63p+50p} {vdd} {176.95n+-27.63p+100p} 0
+ {180.2n+30.13p} 0 {180.2n+30.13p+50p} {vdd} {183.35n+30.13p+50p} {vdd} {183.35n+30.13p+100p} 0
+ {186.6n+30.13p} 0 {186.6n+30.13p+50p} {vdd} {189.75n+30.13p+50p} {vdd} {189.75n+30.13p+100p} 0
+ {193n+-30.13p} 0 {193n+-30.13p+50p} {vdd} {196.15n+-30.13p+50p} {vdd} {196.15n+-30.13p+100p} 0
+ {199.4n+-30.13p} 0 {199.4n+-30.13p+50p} {vdd} {202.55n+-30.13p+50p} {vdd} {202.55n+-30.13p+100p} 0
+ {205.8n+32.63p} 0 {205.8n+32.63p+50p} {vdd} {208.95n+32.63p+50p} {vdd} {208.95n+32.63p+100p} 0
+ {212.2n+32.63p} 0 {212.2n+32.63p+50p} {vdd} {215.35n+32.63p+50p} {vdd} {215.35n+32.63p+100p} 0
+ {218.6n+-32.63p} 0 {218.6n+-32.63p+50p} {vdd} {221.75n+-32.63p+50p} {vdd} {221.75n+-32.63p+100p} 0
+ {225n+-32.63p} 0 {225n+-32.63p+50p} {vdd} {228.15n+-32.63p+50p} {vdd} {228.15n+-32.63p+100p} 0
+ {231.4n+35.13p} 0 {231.4n+35.13p+50p} {vdd} {234.55n+35.13p+50p} {vdd} {234.55n+35.13p+100p} 0
+ {237.8n+35.13p} 0 {237.8n+35.13p+50p} {vdd} {240.95n+35.13p+50p} {vdd} {240.95n+35.13p+100p} 0
+ {244.2n+-35.13p} 0 {244.2n+-35.13p+50p} {vdd} {247.35n+-35.13p+50p} {vdd} {247.35n+-35.13p+100p} 0
+ {250.6n+-35.13p} 0 {250.6n+-35.13p+50p} {vdd} {253.75n+-35.13p+50p} {vdd} {253.75n+-35.13p+100p} 0
+ {257n+37.63p} 0 {257n+37.63p+50p} {vdd} {260.15n+37.63p+50p} {vdd} {260.15n+37.63p+100p} 0
+ {263.4n+37.63p} 0 {263.4n+37.63p+50p} {vdd} {266.55n+37.63p+50p} {vdd} {266.55n+37.63p+100p} 0
+ {269.8n+-37.63p} 0 {269.8n+-37.63p+50p} {vdd} {272.95n+-37.63p+50p} {vdd} {272.95n+-37.63p+100p} 0
+ {276.2n+-37.63p} 0 {276.2n+-37.63p+50p} {vdd} {279.35n+-37.63p+50p} {vdd} {279.35n+-37.63p+100p} 0
+ {282.6n+40.13p} 0 {282.6n+40.13p+50p} {vdd} {285.75n+40.13p+50p} {vdd} {285.75n+40.13p+100p} 0
+ {289n+40.13p} 0 {289n+40.13p+50p} {vdd} {292.15n+40.13p+50p} {vdd} {292.15n+40.13p+100p} 0
+ {295.4n+-40.13p} 0 {295.4n+-40.13p+50p} {vdd} {298.55n+-40.13p+50p} {vdd} {298.55n+-40.13p+100p} 0
+ {301.8n+-40.13p} 0 {301.8n+-40.13p+50p} {vdd} {304.95n+-40.13p+50p} {vdd} {304.95n+-40.13p+100p} 0
+ {308.2n+42.63p} 0 {308.2n+42.63p+50p} {vdd} {311.35n+42.63p+50p} {vdd} {311.35n+42.63p+100p} 0
+ {314.6n+42.63p} 0 {314.6n+42.63p+50p} {vdd} {317.75n+42.63p+50p} {vdd} {317.75n+42.63p+100p} 0
+ {321n+-42.63p} 0 {321n+-42.63p+50p} {vdd} {324.15n+-42.63p+50p} {vdd} {324.15n+-42.63p+100p} 0
+ {327.4n+-42.63p} 0 {327.4n+-42.63p+50p} {vdd} {330.55n+-42.63p+50p} {vdd} {330.55n+-42.63p+100p} 0
+ {333.8n+45.13p} 0 {333.8n+45.13p+50p} {vdd} {336.95n+45.13p+50p} {vdd} {336.95n+45.13p+100p} 0
+ {340.2n+45.13p} 0 {340.2n+45.13p+50p} {vdd} {343.35n+45.13p+50p} {vdd} {343.35n+45.13p+100p} 0
+ {346.6n+-45.13p} 0 {346.6n+-45.13p+50p} {vdd} {349.75n+-45.13p+50p} {vdd} {349.75n+-45.13p+100p} 0
+ {353n+-45.13p} 0 {353n+-45.13p+50p} {vdd} {356.15n+-45.13p+50p} {vdd} {356.15n+-45.13p+100p} 0
+ {359.4n+47.63p} 0 {359.4n+47.63p+50p} {vdd} {362.55n+47.63p+50p} {vdd} {362.55n+47.63p+100p} 0
+ {365.8n+47.63p} 0 {365.8n+47.63p+50p} {vdd} {368.95n+47.63p+50p} {vdd} {368.95n+47.63p+100p} 0
+ {372.2n+-47.63p} 0 {372.2n+-47.63p+50p} {vdd} {375.35n+-47.63p+50p} {vdd} {375.35n+-47.63p+100p} 0
+ {378.6n+-47.63p} 0 {378.6n+-47.63p+50p} {vdd} {381.75n+-47.63p+50p} {vdd} {381.75n+-47.63p+100p} 0
+ {385n+50.13p} 0 {385n+50.13p+50p} {vdd} {388.15n+50.13p+50p} {vdd} {388.15n+50.13p+100p} 0
+ {391.4n+50.13p} 0 {391.4n+50.13p+50p} {vdd} {394.55n+50.13p+50p} {vdd} {394.55n+50.13p+100p} 0
+ {397.8n+-50.13p} 0 {397.8n+-50.13p+50p} {vdd} {400.95n+-50.13p+50p} {vdd} {400.95n+-50.13p+100p} 0
+ {404.2n+-50.13p} 0 {404.2n+-50.13p+50p} {vdd} {407.35n+-50.13p+50p} {vdd} {407.35n+-50.13p+100p} 0
+ {410.6n+52.63p} 0 {410.6n+52.63p+50p} {vdd} {413.75n+52.63p+50p} {vdd} {413.75n+52.63p+100p} 0
+ {417n+52.63p} 0 {417n+52.63p+50p} {vdd} {420.15n+52.63p+50p} {vdd} {420.15n+52.63p+100p} 0
+ {423.4n+-52.63p} 0 {423.4n+-52.63p+50p} {vdd} {426.55n+-52.63p+50p} {vdd} {426.55n+-52.63p+100p} 0
+ {429.8n+-52.63p} 0 {429.8n+-52.63p+50p} {vdd} {432.95n+-52.63p+50p} {vdd} {432.95n+-52.63p+100p} 0
+ {436.2n+55.13p} 0 {436.2n+55.13p+50p} {vdd} {439.35n+55.13p+50p} {vdd} {439.35n+55.13p+100p} 0
+ {442.6n+55.13p} 0 {442.6n+55.13p+50p} {vdd} {445.75n+55.13p+50p} {vdd} {445.75n+55.13p+100p} 0
+ {449n+-55.13p} 0 {449n+-55.13p+50p} {vdd} {452.15n+-55.13p+50p} {vdd} {452.15n+-55.13p+100p} 0
+ {455.4n+-55.13p} 0 {455.4n+-55.13p+50p} {vdd} {458.55n+-55.13p+50p} {vdd} {458.55n+-55.13p+100p} 0
+ {461.8n+57.63p} 0 {461.8n+57.63p+50p} {vdd} {464.95n+57.63p+50p} {vdd} {464.95n+57.63p+100p} 0
+ {468.2n+57.63p} 0 {468.2n+57.63p+50p} {vdd} {471.35n+57.63p+50p} {vdd} {471.35n+57.63p+100p} 0
+ {474.6n+-57.63p} 0 {474.6n+-57.63p+50p} {vdd} {477.75n+-57.63p+50p} {vdd} {477.75n+-57.63p+100p} 0
+ {481n+-57.63p} 0 {481n+-57.63p+50p} {vdd} {484.15n+-57.63p+50p} {vdd} {484.15n+-57.63p+100p} 0
+ {487.4n+60.13p} 0 {487.4n+60.13p+50p} {vdd} {490.55n+60.13p+50p} {vdd} {490.55n+60.13p+100p} 0
+ {493.8n+60.13p} 0 {493.8n+60.13p+50p} {vdd} {496.95n+60.13p+50p} {vdd} {496.95n+60.13p+100p} 0
+ {500.2n+-60.13p} 0 {500.2n+-60.13p+50p} {vdd} {503.35n+-60.13p+50p} {vdd} {503.35n+-60.13p+100p} 0
+ {506.6n+-60.13p} 0 {506.6n+-60.13p+50p} {vdd} {509.75n+-60.13p+50p} {vdd} {509.75n+-60.13p+100p} 0
+ {513n+62.63p} 0 {513n+62.63p+50p} {vdd} {516.15n+62.63p+50p} {vdd} {516.15n+62.63p+100p} 0
+ {519.4n+62.63p} 0 {519.4n+62.63p+50p} {vdd} {522.55n+62.63p+50p} {vdd} {522.55n+62.63p+100p} 0
+ {525.8n+-62.63p} 0 {525.8n+-62.63p+50p} {vdd} {528.95n+-62.63p+50p} {vdd} {528.95n+-62.63p+100p} 0
+ {532.2n+-62.63p} 0 {532.2n+-62.63p+50p} {vdd} {535.35n+-62.63p+50p} {vdd} {535.35n+-62.63p+100p} 0
+ {538.6n+65.13p} 0 {538.6n+65.13p+50p} {vdd} {541.75n+65.13p+50p} {vdd} {541.75n+65.13p+100p} 0
+ {545n+65.13p} 0 {545n+65.13p+50p} {vdd} {548.15n+65.13p+50p} {vdd} {548.15n+65.13p+100p} 0
+ {551.4n+-65.13p} 0 {551.4n+-65.13p+50p} {vdd} {554.55n+-65.13p+50p} {vdd} {554.55n+-65.13p+100p} 0
+ {557.8n+-65.13p} 0 {557.8n+-65.13p+50p} {vdd} {560.95n+-65.13p+50p} {vdd} {560.95n+-65.13p+100p} 0
+ {564.2n+67.63p} 0 {564.2n+67.63p+50p} {vdd} {567.35n+67.63p+50p} {vdd} {567.35n+67.63p+100p} 0
+ {570.6n+67.63p} 0 {570.6n+67.63p+50p} {vdd} {573.75n+67.63p+50p} {vdd} {573.75n+67.63p+100p} 0
+ {577n+-67.63p} 0 {577n+-67.63p+50p} {vdd} {580.15n+-67.63p+50p} {vdd} {580.15n+-67.63p+100p} 0
+ {583.4n+-67.63p} 0 {583.4n+-67.63p+50p} {vdd} {586.55n+-67.63p+50p} {vdd} {586.55n+-67.63p+100p} 0
+ {589.8n+70.13p} 0 {589.8n+70.13p+50p} {vdd} {592.95n+70.13p+50p} {vdd} {592.95n+70.13p+100p} 0
+ {596.2n+70.13p} 0 {596.2n+70.13p+50p} {vdd} {599.35n+70.13p+50p} {vdd} {599.35n+70.13p+100p} 0
+ {602.6n+-70.13p} 0 {602.6n+-70.13p+50p} {vdd} {605.75n+-70.13p+50p} {vdd} {605.75n+-70.13p+100p} 0
+ {609n+-70.13p} 0 {609n+-70.13p+50p} {vdd} {612.15n+-70.13p+50p} {vdd} {612.15n+-70.13p+100p} 0
+ {615.4n+72.63p} 0 {615.4n+72.63p+50p} {vdd} {618.55n+72.63p+50p} {vdd} {618.55n+72.63p+100p} 0
+ {621.8n+72.63p} 0 {621.8n+72.63p+50p} {vdd} {624.95n+72.63p+50p} {vdd} {624.95n+72.63p+100p} 0
+ {628.2n+-72.63p} 0 {628.2n+-72.63p+50p} {vdd} {631.35n+-72.63p+50p} {vdd} {631.35n+-72.63p+100p} 0
+ {634.6n+-72.63p} 0 {634.6n+-72.63p+50p} {vdd} {637.75n+-72.63p+50p} {vdd} {637.75n+-72.63p+100p} 0
+ {641n+80.13p} 0 {641n+80.13p+50p} {vdd} {644.15n+80.13p+50p} {vdd} {644.15n+80.13p+100p} 0
+ {647.4n+80.13p} 0 {647.4n+80.13p+50p} {vdd} {650.55n+80.13p+50p} {vdd} {650.55n+80.13p+100p} 0
+ {653.8n+-80.13p} 0 {653.8n+-80.13p+50p} {vdd} {656.95n+-80.13p+50p} {vdd} {656.95n+-80.13p+100p} 0
+ {660.2n+-80.13p} 0 {660.2n+-80.13p+50p} {vdd} {663.35n+-80.13p+50p} {vdd} {663.35n+-80.13p+100p} 0
+ {666.6n+100.13p} 0 {666.6n+100.13p+50p} {vdd} {669.75n+100.13p+50p} {vdd} {669.75n+100.13p+100p} 0
+ {673n+100.13p} 0 {673n+100.13p+50p} {vdd} {676.15n+100.13p+50p} {vdd} {676.15n+100.13p+100p} 0
+ {679.4n+-100.13p} 0 {679.4n+-100.13p+50p} {vdd} {682.55n+-100.13p+50p} {vdd} {682.55n+-100.13p+100p} 0
+ {685.8n+-100.13p} 0 {685.8n+-100.13p+50p} {vdd} {688.95n+-100.13p+50p} {vdd} {688.95n+-100.13p+100p} 0
+ {692.2n+125.13p} 0 {692.2n+125.13p+50p} {vdd} {695.35n+125.13p+50p} {vdd} {695.35n+125.13p+100p} 0
+ {698.6n+125.13p} 0 {698.6n+125.13p+50p} {vdd} {701.75n+125.13p+50p} {vdd} {701.75n+125.13p+100p} 0
+ {705n+-125.13p} 0 {705n+-125.13p+50p} {vdd} {708.15n+-125.13p+50p} {vdd} {708.15n+-125.13p+100p} 0
+ {711.4n+-125.13p} 0 {711.4n+-125.13p+50p} {vdd} {714.55n+-125.13p+50p} {vdd} {714.55n+-125.13p+100p} 0
+ {717.8n+150.13p} 0 {717.8n+150.13p+50p} {vdd} {720.95n+150.13p+50p} {vdd} {720.95n+150.13p+100p} 0
+ {724.2n+150.13p} 0 {724.2n+150.13p+50p} {vdd} {727.35n+150.13p+50p} {vdd} {727.35n+150.13p+100p} 0
+ {730.6n+-150.13p} 0 {730.6n+-150.13p+50p} {vdd} {733.75n+-150.13p+50p} {vdd} {733.75n+-150.13p+100p} 0
+ {737n+-150.13p} 0 {737n+-150.13p+50p} {vdd} {740.15n+-150.13p+50p} {vdd} {740.15n+-150.13p+100p} 0
+ {743.4n+0p} 0 {743.4n+0p+50p} {vdd} {746.55n+0p+50p} {vdd} {746.55n+0p+100p} 0
+ {749.8n+0p} 0 {749.8n+0p+50p} {vdd} {752.95n+0p+50p} {vdd} {752.95n+0p+100p} 0
+ {756.2n+150.13p} 0 {756.2n+150.13p+50p} {vdd} {759.35n+150.13p+50p} {vdd} {759.35n+150.13p+100p} 0
+ {762.6n+0p} 0 {762.6n+0p+50p} {vdd} {765.75n+0p+50p} {vdd} {765.75n+0p+100p} 0
+ {769n+0p} 0 {769n+0p+50p} {vdd} {772.15n+0p+50p} {vdd} {772.15n+0p+100p} 0
+ {775.4n+-150.13p} 0 {775.4n+-150.13p+50p} {vdd} {778.55n+-150.13p+50p} {vdd} {778.55n+-150.13p+100p} 0
+ {781.8n+0p} 0 {781.8n+0p+50p} {vdd} {784.95n+0p+50p} {vdd} {784.95n+0p+100p} 0
+ {788.2n+0p} 0 {788.2n+0p+50p} {vdd} {791.35n+0p+50p} {vdd} {791.35n+0p+100p} 0
+ {794.6n+150.13p} 0 {794.6n+150.13p+50p} {vdd} {797.75n+150.13p+50p} {vdd} {797.75n+150.13p+100p} 0
+ {801n+-150.13p} 0 {801n+-150.13p+50p} {vdd} {804.15n+-150.13p+50p} {vdd} {804.15n+-150.13p+100p} 0
+ {807.4n+0p} 0 {807.4n+0p+50p} {vdd} {810.55n+0p+50p} {vdd} {810.55n+0p+100p} 0
+ {813.8n+0p} 0 {813.8n+0p+50p} {vdd} {816.95n+0p+50p} {vdd} {816.95n+0p+100p} 0
+ {820.2n+0p} 0 {820.2n+0p+50p} {vdd} {823.35n+0p+50p} {vdd} {823.35n+0p+100p} 0
+ )
.csparam ncyc = 129
.csparam npts = 57
.tran 2p 827.1n 0 5p
* @fb-end
X1 vdd 0 ref fb up upb dn dnb dilaro_pfd
Ven en 0 {vdd}
Xb vdd 0 en en ib_cp ib_cml ib_buf vpb dilaro_bias
XL2 ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vacq acq 0 0
Vpre preset 0 0
Vvp vpreset 0 0.9
X2 vdd 0 ib_cp en acq up upb dn dnb vcp dilaro_cp
Vm vcp vctrl 0
X3 vdd 0 acq preset vpreset vctrl vc3 dilaro_lpf
.ic v(vctrl)=0.9 v(vcp)=0.9 v(vc3)=0.9
Xlkd vdd 0 up upb dn dnb pd_ok dilaro_lockdet
Cok pd_ok 0 20f
.options method=trap
.control
* @offsets-begin (written by dilaro.blocks.lockdet_deck)
compose offs values 1000 1000 1000 1000 1015.13 1015.13 984.87 984.87 1017.63 1017.63 982.37 982.37 1020.13 1020.13 979.87 979.87 1022.63 1022.63 977.37 977.37 1025.13 1025.13 974.87 974.87 1027.63 1027.63 972.37 972.37 1030.13 1030.13 969.87 969.87 1032.63 1032.63 967.37 967.37 1035.13 1035.13 964.87 964.87 1037.63 1037.63 962.37 962.37 1040.13 1040.13 959.87 959.87 1042.63 1042.63 957.37 957.37 1045.13 1045.13 954.87 954.87 1047.63 1047.63 952.37 952.37 1050.13 1050.13 949.87 949.87 1052.63 1052.63 947.37 947.37 1055.13 1055.13 944.87 944.87 1057.63 1057.63 942.37 942.37 1060.13 1060.13 939.87 939.87 1062.63 1062.63 937.37 937.37 1065.13 1065.13 934.87 934.87 1067.63 1067.63 932.37 932.37 1070.13 1070.13 929.87 929.87 1072.63 1072.63 927.37 927.37 1080.13 1080.13 919.87 919.87 1100.13 1100.13 899.87 899.87 1125.13 1125.13 874.87 874.87 1150.13 1150.13 849.87 849.87 1000 1000 1150.13 1000 1000 849.87 1000 1000 1150.13 849.87 1000 1000 1000
let offs = offs - 1000
* @offsets-end
run
let hv = vsup/2
let tr0 = 1.025e-9
* every cycle: pd_ok at the reference's falling edge
let k = 0
while k lt ncyc
  let tf = tr0 + k*6.4e-9 + 3.2e-9
  meas tran vf find v(pd_ok) at=$&tf
  let dk = offs[k]
  echo "LDC n=$&k off_ps=$&dk v=$&vf"
  let k = k + 1
end
* every sweep point: its second cycle
let lo_ok = 0
let lo_bad = -1e6
let hi_ok = 0
let hi_bad = 1e6
let j = 0
while j lt npts
  let c2 = 3 + 2*j
  let tc = tr0 + c2*6.4e-9
  let t1 = tc + 1.5e-9
  let t2 = tc + 3.2e-9
  let t3 = tc + 6.0e-9
  meas tran ve find v(pd_ok) at=$&t1
  meas tran vs find v(pd_ok) at=$&t2
  meas tran vl find v(pd_ok) at=$&t3
  let ok = vs gt hv
  let dj = offs[c2]
  echo "LDW n=$&j off_ps=$&dj ok=$&ok v=$&vs v_early=$&ve v_late=$&vl"
  let tw0 = c2*6.4e-9
  let tw1 = tw0 + 6.4e-9
  meas tran qc integ i(vm) from=$&tw0 to=$&tw1
  echo "WMQ n=$&j off_ps=$&dj q=$&qc from=$&tw0 to=$&tw1"
  if dj ge 0
    if ok
      if dj gt hi_ok
        let hi_ok = dj
      end
    else
      if dj lt hi_bad
        let hi_bad = dj
      end
    end
  end
  if dj le 0
    if ok
      if dj lt lo_ok
        let lo_ok = dj
      end
    else
      if dj gt lo_bad
        let lo_bad = dj
      end
    end
  end
  let j = j + 1
end
let late_edge = (hi_ok + hi_bad)/2
let early_edge = (lo_ok + lo_bad)/2
echo "lockdet_late_ps = $&late_edge"
echo "lockdet_early_ps = $&early_edge"
.endc
.end
