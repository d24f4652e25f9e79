* ------------------------------------------------------------------------------
* sixdb.sp    whole modulator on a -6 dBFS tone at 2 kHz
* ------------------------------------------------------------------------------

.include ../circuit/sdm.spice

.param period = 1953.125n
.param edge   = 2n
.param tclk   = 0
.param tctl   = 30n
.param rst    = 8

* ------------------------------------------------------------------------------
* supply, references and clock
* ------------------------------------------------------------------------------

VSUP   vdds  0     {vdd}
RSUP   vdds  vdd   1
CSUP   vdd   0     100n
VSS    vss   0     0
VREFP  refps 0     0.85
RREFP  refps vrefp 10
CREFP  vrefp 0     100n
VREFN  refns 0     0.35
RREFN  refns vrefn 10
CREFN  vrefn 0     100n

VCLK   clks  0     pulse(0 {vdd} {tclk} {edge} {edge} {period/2 - edge} {period})
RCLK   clks  clk   50

* solver breakpoints, as in the mod_dc fixture
VBD1   bd1   0     pulse(0 1 {tclk + 2n}  2n 2n {period/2 - 2n} {period})
RBD1   bd1   0     1meg
VBD2   bd2   0     pulse(0 1 {tclk + 6n}  2n 2n {period/2 - 2n} {period})
RBD2   bd2   0     1meg
VBD3   bd3   0     pulse(0 1 {tclk + 10n} 3n 3n {period/2 - 3n} {period})
RBD3   bd3   0     1meg
VBD4   bd4   0     pulse(0 1 {tclk + 16n} 3n 3n {period/2 - 3n} {period})
RBD4   bd4   0     1meg
VBD5   bd5   0     pulse(0 1 {tclk + 24n} 4n 4n {period/2 - 4n} {period})
RBD5   bd5   0     1meg
VBD6   bd6   0     pulse(0 1 {tclk + 32n} 4n 4n {period/2 - 4n} {period})
RBD6   bd6   0     1meg
VBD7   bd7   0     pulse(0 1 {tclk + 40n} 5n 5n {period/2 - 5n} {period})
RBD7   bd7   0     1meg
VBD8   bd8   0     pulse(0 1 {tclk + 50n} 6n 6n {period/2 - 6n} {period})
RBD8   bd8   0     1meg

* ------------------------------------------------------------------------------
* input tone
* ------------------------------------------------------------------------------

* 0.25 V differential peak, zero through the reset, one point a cycle at the end
* of phase 1. The lines are printed by
*   python3 -m jerkfree.overload pwl --amplitude 0.25 --frequency 2000 --cycles 784 --reset 8
* A PWL is used because the driver moves PWL sources to a restart and no other kind.
VINP   inps  0     pwl(0 0.600000 976.5625n 0.600000 2929.6875n 0.600000 4882.8125n 0.600000
+      6835.9375n 0.600000 8789.0625n 0.600000 10742.1875n 0.600000 12695.3125n 0.600000
+      14648.4375n 0.600000 16601.5625n 0.600000 18554.6875n 0.603068 20507.8125n 0.606133
+      22460.9375n 0.609196 24414.0625n 0.612252 26367.1875n 0.615301 28320.3125n 0.618341
+      30273.4375n 0.621370 32226.5625n 0.624386 34179.6875n 0.627388 36132.8125n 0.630373
+      38085.9375n 0.633339 40039.0625n 0.636286 41992.1875n 0.639210 43945.3125n 0.642111
+      45898.4375n 0.644987 47851.5625n 0.647835 49804.6875n 0.650655 51757.8125n 0.653444
+      53710.9375n 0.656201 55664.0625n 0.658925 57617.1875n 0.661612 59570.3125n 0.664263
+      61523.4375n 0.666875 63476.5625n 0.669446 65429.6875n 0.671976 67382.8125n 0.674462
+      69335.9375n 0.676904 71289.0625n 0.679299 73242.1875n 0.681647 75195.3125n 0.683945
+      77148.4375n 0.686193 79101.5625n 0.688388 81054.6875n 0.690531 83007.8125n 0.692619
+      84960.9375n 0.694651 86914.0625n 0.696626 88867.1875n 0.698543 90820.3125n 0.700401
+      92773.4375n 0.702198 94726.5625n 0.703934 96679.6875n 0.705607 98632.8125n 0.707216
+      100585.9375n 0.708761 102539.0625n 0.710240 104492.1875n 0.711653 106445.3125n 0.712999
+      108398.4375n 0.714276 110351.5625n 0.715485 112304.6875n 0.716624 114257.8125n 0.717693
+      116210.9375n 0.718691 118164.0625n 0.719618 120117.1875n 0.720472 122070.3125n 0.721254
+      124023.4375n 0.721963 125976.5625n 0.722598 127929.6875n 0.723160 129882.8125n 0.723647
+      131835.9375n 0.724060 133789.0625n 0.724398 135742.1875n 0.724661 137695.3125n 0.724849
+      139648.4375n 0.724962 141601.5625n 0.725000 143554.6875n 0.724962 145507.8125n 0.724849
+      147460.9375n 0.724661 149414.0625n 0.724398 151367.1875n 0.724060 153320.3125n 0.723647
+      155273.4375n 0.723160 157226.5625n 0.722598 159179.6875n 0.721963 161132.8125n 0.721254
+      163085.9375n 0.720472 165039.0625n 0.719618 166992.1875n 0.718691 168945.3125n 0.717693
+      170898.4375n 0.716624 172851.5625n 0.715485 174804.6875n 0.714276 176757.8125n 0.712999
+      178710.9375n 0.711653 180664.0625n 0.710240 182617.1875n 0.708761 184570.3125n 0.707216
+      186523.4375n 0.705607 188476.5625n 0.703934 190429.6875n 0.702198 192382.8125n 0.700401
+      194335.9375n 0.698543 196289.0625n 0.696626 198242.1875n 0.694651 200195.3125n 0.692619
+      202148.4375n 0.690531 204101.5625n 0.688388 206054.6875n 0.686193 208007.8125n 0.683945
+      209960.9375n 0.681647 211914.0625n 0.679299 213867.1875n 0.676904 215820.3125n 0.674462
+      217773.4375n 0.671976 219726.5625n 0.669446 221679.6875n 0.666875 223632.8125n 0.664263
+      225585.9375n 0.661612 227539.0625n 0.658925 229492.1875n 0.656201 231445.3125n 0.653444
+      233398.4375n 0.650655 235351.5625n 0.647835 237304.6875n 0.644987 239257.8125n 0.642111
+      241210.9375n 0.639210 243164.0625n 0.636286 245117.1875n 0.633339 247070.3125n 0.630373
+      249023.4375n 0.627388 250976.5625n 0.624386 252929.6875n 0.621370 254882.8125n 0.618341
+      256835.9375n 0.615301 258789.0625n 0.612252 260742.1875n 0.609196 262695.3125n 0.606133
+      264648.4375n 0.603068 266601.5625n 0.600000 268554.6875n 0.596932 270507.8125n 0.593867
+      272460.9375n 0.590804 274414.0625n 0.587748 276367.1875n 0.584699 278320.3125n 0.581659
+      280273.4375n 0.578630 282226.5625n 0.575614 284179.6875n 0.572612 286132.8125n 0.569627
+      288085.9375n 0.566661 290039.0625n 0.563714 291992.1875n 0.560790 293945.3125n 0.557889
+      295898.4375n 0.555013 297851.5625n 0.552165 299804.6875n 0.549345 301757.8125n 0.546556
+      303710.9375n 0.543799 305664.0625n 0.541075 307617.1875n 0.538388 309570.3125n 0.535737
+      311523.4375n 0.533125 313476.5625n 0.530554 315429.6875n 0.528024 317382.8125n 0.525538
+      319335.9375n 0.523096 321289.0625n 0.520701 323242.1875n 0.518353 325195.3125n 0.516055
+      327148.4375n 0.513807 329101.5625n 0.511612 331054.6875n 0.509469 333007.8125n 0.507381
+      334960.9375n 0.505349 336914.0625n 0.503374 338867.1875n 0.501457 340820.3125n 0.499599
+      342773.4375n 0.497802 344726.5625n 0.496066 346679.6875n 0.494393 348632.8125n 0.492784
+      350585.9375n 0.491239 352539.0625n 0.489760 354492.1875n 0.488347 356445.3125n 0.487001
+      358398.4375n 0.485724 360351.5625n 0.484515 362304.6875n 0.483376 364257.8125n 0.482307
+      366210.9375n 0.481309 368164.0625n 0.480382 370117.1875n 0.479528 372070.3125n 0.478746
+      374023.4375n 0.478037 375976.5625n 0.477402 377929.6875n 0.476840 379882.8125n 0.476353
+      381835.9375n 0.475940 383789.0625n 0.475602 385742.1875n 0.475339 387695.3125n 0.475151
+      389648.4375n 0.475038 391601.5625n 0.475000 393554.6875n 0.475038 395507.8125n 0.475151
+      397460.9375n 0.475339 399414.0625n 0.475602 401367.1875n 0.475940 403320.3125n 0.476353
+      405273.4375n 0.476840 407226.5625n 0.477402 409179.6875n 0.478037 411132.8125n 0.478746
+      413085.9375n 0.479528 415039.0625n 0.480382 416992.1875n 0.481309 418945.3125n 0.482307
+      420898.4375n 0.483376 422851.5625n 0.484515 424804.6875n 0.485724 426757.8125n 0.487001
+      428710.9375n 0.488347 430664.0625n 0.489760 432617.1875n 0.491239 434570.3125n 0.492784
+      436523.4375n 0.494393 438476.5625n 0.496066 440429.6875n 0.497802 442382.8125n 0.499599
+      444335.9375n 0.501457 446289.0625n 0.503374 448242.1875n 0.505349 450195.3125n 0.507381
+      452148.4375n 0.509469 454101.5625n 0.511612 456054.6875n 0.513807 458007.8125n 0.516055
+      459960.9375n 0.518353 461914.0625n 0.520701 463867.1875n 0.523096 465820.3125n 0.525538
+      467773.4375n 0.528024 469726.5625n 0.530554 471679.6875n 0.533125 473632.8125n 0.535737
+      475585.9375n 0.538388 477539.0625n 0.541075 479492.1875n 0.543799 481445.3125n 0.546556
+      483398.4375n 0.549345 485351.5625n 0.552165 487304.6875n 0.555013 489257.8125n 0.557889
+      491210.9375n 0.560790 493164.0625n 0.563714 495117.1875n 0.566661 497070.3125n 0.569627
+      499023.4375n 0.572612 500976.5625n 0.575614 502929.6875n 0.578630 504882.8125n 0.581659
+      506835.9375n 0.584699 508789.0625n 0.587748 510742.1875n 0.590804 512695.3125n 0.593867
+      514648.4375n 0.596932 516601.5625n 0.600000 518554.6875n 0.603068 520507.8125n 0.606133
+      522460.9375n 0.609196 524414.0625n 0.612252 526367.1875n 0.615301 528320.3125n 0.618341
+      530273.4375n 0.621370 532226.5625n 0.624386 534179.6875n 0.627388 536132.8125n 0.630373
+      538085.9375n 0.633339 540039.0625n 0.636286 541992.1875n 0.639210 543945.3125n 0.642111
+      545898.4375n 0.644987 547851.5625n 0.647835 549804.6875n 0.650655 551757.8125n 0.653444
+      553710.9375n 0.656201 555664.0625n 0.658925 557617.1875n 0.661612 559570.3125n 0.664263
+      561523.4375n 0.666875 563476.5625n 0.669446 565429.6875n 0.671976 567382.8125n 0.674462
+      569335.9375n 0.676904 571289.0625n 0.679299 573242.1875n 0.681647 575195.3125n 0.683945
+      577148.4375n 0.686193 579101.5625n 0.688388 581054.6875n 0.690531 583007.8125n 0.692619
+      584960.9375n 0.694651 586914.0625n 0.696626 588867.1875n 0.698543 590820.3125n 0.700401
+      592773.4375n 0.702198 594726.5625n 0.703934 596679.6875n 0.705607 598632.8125n 0.707216
+      600585.9375n 0.708761 602539.0625n 0.710240 604492.1875n 0.711653 606445.3125n 0.712999
+      608398.4375n 0.714276 610351.5625n 0.715485 612304.6875n 0.716624 614257.8125n 0.717693
+      616210.9375n 0.718691 618164.0625n 0.719618 620117.1875n 0.720472 622070.3125n 0.721254
+      624023.4375n 0.721963 625976.5625n 0.722598 627929.6875n 0.723160 629882.8125n 0.723647
+      631835.9375n 0.724060 633789.0625n 0.724398 635742.1875n 0.724661 637695.3125n 0.724849
+      639648.4375n 0.724962 641601.5625n 0.725000 643554.6875n 0.724962 645507.8125n 0.724849
+      647460.9375n 0.724661 649414.0625n 0.724398 651367.1875n 0.724060 653320.3125n 0.723647
+      655273.4375n 0.723160 657226.5625n 0.722598 659179.6875n 0.721963 661132.8125n 0.721254
+      663085.9375n 0.720472 665039.0625n 0.719618 666992.1875n 0.718691 668945.3125n 0.717693
+      670898.4375n 0.716624 672851.5625n 0.715485 674804.6875n 0.714276 676757.8125n 0.712999
+      678710.9375n 0.711653 680664.0625n 0.710240 682617.1875n 0.708761 684570.3125n 0.707216
+      686523.4375n 0.705607 688476.5625n 0.703934 690429.6875n 0.702198 692382.8125n 0.700401
+      694335.9375n 0.698543 696289.0625n 0.696626 698242.1875n 0.694651 700195.3125n 0.692619
+      702148.4375n 0.690531 704101.5625n 0.688388 706054.6875n 0.686193 708007.8125n 0.683945
+      709960.9375n 0.681647 711914.0625n 0.679299 713867.1875n 0.676904 715820.3125n 0.674462
+      717773.4375n 0.671976 719726.5625n 0.669446 721679.6875n 0.666875 723632.8125n 0.664263
+      725585.9375n 0.661612 727539.0625n 0.658925 729492.1875n 0.656201 731445.3125n 0.653444
+      733398.4375n 0.650655 735351.5625n 0.647835 737304.6875n 0.644987 739257.8125n 0.642111
+      741210.9375n 0.639210 743164.0625n 0.636286 745117.1875n 0.633339 747070.3125n 0.630373
+      749023.4375n 0.627388 750976.5625n 0.624386 752929.6875n 0.621370 754882.8125n 0.618341
+      756835.9375n 0.615301 758789.0625n 0.612252 760742.1875n 0.609196 762695.3125n 0.606133
+      764648.4375n 0.603068 766601.5625n 0.600000 768554.6875n 0.596932 770507.8125n 0.593867
+      772460.9375n 0.590804 774414.0625n 0.587748 776367.1875n 0.584699 778320.3125n 0.581659
+      780273.4375n 0.578630 782226.5625n 0.575614 784179.6875n 0.572612 786132.8125n 0.569627
+      788085.9375n 0.566661 790039.0625n 0.563714 791992.1875n 0.560790 793945.3125n 0.557889
+      795898.4375n 0.555013 797851.5625n 0.552165 799804.6875n 0.549345 801757.8125n 0.546556
+      803710.9375n 0.543799 805664.0625n 0.541075 807617.1875n 0.538388 809570.3125n 0.535737
+      811523.4375n 0.533125 813476.5625n 0.530554 815429.6875n 0.528024 817382.8125n 0.525538
+      819335.9375n 0.523096 821289.0625n 0.520701 823242.1875n 0.518353 825195.3125n 0.516055
+      827148.4375n 0.513807 829101.5625n 0.511612 831054.6875n 0.509469 833007.8125n 0.507381
+      834960.9375n 0.505349 836914.0625n 0.503374 838867.1875n 0.501457 840820.3125n 0.499599
+      842773.4375n 0.497802 844726.5625n 0.496066 846679.6875n 0.494393 848632.8125n 0.492784
+      850585.9375n 0.491239 852539.0625n 0.489760 854492.1875n 0.488347 856445.3125n 0.487001
+      858398.4375n 0.485724 860351.5625n 0.484515 862304.6875n 0.483376 864257.8125n 0.482307
+      866210.9375n 0.481309 868164.0625n 0.480382 870117.1875n 0.479528 872070.3125n 0.478746
+      874023.4375n 0.478037 875976.5625n 0.477402 877929.6875n 0.476840 879882.8125n 0.476353
+      881835.9375n 0.475940 883789.0625n 0.475602 885742.1875n 0.475339 887695.3125n 0.475151
+      889648.4375n 0.475038 891601.5625n 0.475000 893554.6875n 0.475038 895507.8125n 0.475151
+      897460.9375n 0.475339 899414.0625n 0.475602 901367.1875n 0.475940 903320.3125n 0.476353
+      905273.4375n 0.476840 907226.5625n 0.477402 909179.6875n 0.478037 911132.8125n 0.478746
+      913085.9375n 0.479528 915039.0625n 0.480382 916992.1875n 0.481309 918945.3125n 0.482307
+      920898.4375n 0.483376 922851.5625n 0.484515 924804.6875n 0.485724 926757.8125n 0.487001
+      928710.9375n 0.488347 930664.0625n 0.489760 932617.1875n 0.491239 934570.3125n 0.492784
+      936523.4375n 0.494393 938476.5625n 0.496066 940429.6875n 0.497802 942382.8125n 0.499599
+      944335.9375n 0.501457 946289.0625n 0.503374 948242.1875n 0.505349 950195.3125n 0.507381
+      952148.4375n 0.509469 954101.5625n 0.511612 956054.6875n 0.513807 958007.8125n 0.516055
+      959960.9375n 0.518353 961914.0625n 0.520701 963867.1875n 0.523096 965820.3125n 0.525538
+      967773.4375n 0.528024 969726.5625n 0.530554 971679.6875n 0.533125 973632.8125n 0.535737
+      975585.9375n 0.538388 977539.0625n 0.541075 979492.1875n 0.543799 981445.3125n 0.546556
+      983398.4375n 0.549345 985351.5625n 0.552165 987304.6875n 0.555013 989257.8125n 0.557889
+      991210.9375n 0.560790 993164.0625n 0.563714 995117.1875n 0.566661 997070.3125n 0.569627
+      999023.4375n 0.572612 1000976.5625n 0.575614 1002929.6875n 0.578630 1004882.8125n 0.581659
+      1006835.9375n 0.584699 1008789.0625n 0.587748 1010742.1875n 0.590804 1012695.3125n 0.593867
+      1014648.4375n 0.596932 1016601.5625n 0.600000 1018554.6875n 0.603068 1020507.8125n 0.606133
+      1022460.9375n 0.609196 1024414.0625n 0.612252 1026367.1875n 0.615301 1028320.3125n 0.618341
+      1030273.4375n 0.621370 1032226.5625n 0.624386 1034179.6875n 0.627388 1036132.8125n 0.630373
+      1038085.9375n 0.633339 1040039.0625n 0.636286 1041992.1875n 0.639210 1043945.3125n 0.642111
+      1045898.4375n 0.644987 1047851.5625n 0.647835 1049804.6875n 0.650655 1051757.8125n 0.653444
+      1053710.9375n 0.656201 1055664.0625n 0.658925 1057617.1875n 0.661612 1059570.3125n 0.664263
+      1061523.4375n 0.666875 1063476.5625n 0.669446 1065429.6875n 0.671976 1067382.8125n 0.674462
+      1069335.9375n 0.676904 1071289.0625n 0.679299 1073242.1875n 0.681647 1075195.3125n 0.683945
+      1077148.4375n 0.686193 1079101.5625n 0.688388 1081054.6875n 0.690531 1083007.8125n 0.692619
+      1084960.9375n 0.694651 1086914.0625n 0.696626 1088867.1875n 0.698543 1090820.3125n 0.700401
+      1092773.4375n 0.702198 1094726.5625n 0.703934 1096679.6875n 0.705607 1098632.8125n 0.707216
+      1100585.9375n 0.708761 1102539.0625n 0.710240 1104492.1875n 0.711653 1106445.3125n 0.712999
+      1108398.4375n 0.714276 1110351.5625n 0.715485 1112304.6875n 0.716624 1114257.8125n 0.717693
+      1116210.9375n 0.718691 1118164.0625n 0.719618 1120117.1875n 0.720472 1122070.3125n 0.721254
+      1124023.4375n 0.721963 1125976.5625n 0.722598 1127929.6875n 0.723160 1129882.8125n 0.723647
+      1131835.9375n 0.724060 1133789.0625n 0.724398 1135742.1875n 0.724661 1137695.3125n 0.724849
+      1139648.4375n 0.724962 1141601.5625n 0.725000 1143554.6875n 0.724962 1145507.8125n 0.724849
+      1147460.9375n 0.724661 1149414.0625n 0.724398 1151367.1875n 0.724060 1153320.3125n 0.723647
+      1155273.4375n 0.723160 1157226.5625n 0.722598 1159179.6875n 0.721963 1161132.8125n 0.721254
+      1163085.9375n 0.720472 1165039.0625n 0.719618 1166992.1875n 0.718691 1168945.3125n 0.717693
+      1170898.4375n 0.716624 1172851.5625n 0.715485 1174804.6875n 0.714276 1176757.8125n 0.712999
+      1178710.9375n 0.711653 1180664.0625n 0.710240 1182617.1875n 0.708761 1184570.3125n 0.707216
+      1186523.4375n 0.705607 1188476.5625n 0.703934 1190429.6875n 0.702198 1192382.8125n 0.700401
+      1194335.9375n 0.698543 1196289.0625n 0.696626 1198242.1875n 0.694651 1200195.3125n 0.692619
+      1202148.4375n 0.690531 1204101.5625n 0.688388 1206054.6875n 0.686193 1208007.8125n 0.683945
+      1209960.9375n 0.681647 1211914.0625n 0.679299 1213867.1875n 0.676904 1215820.3125n 0.674462
+      1217773.4375n 0.671976 1219726.5625n 0.669446 1221679.6875n 0.666875 1223632.8125n 0.664263
+      1225585.9375n 0.661612 1227539.0625n 0.658925 1229492.1875n 0.656201 1231445.3125n 0.653444
+      1233398.4375n 0.650655 1235351.5625n 0.647835 1237304.6875n 0.644987 1239257.8125n 0.642111
+      1241210.9375n 0.639210 1243164.0625n 0.636286 1245117.1875n 0.633339 1247070.3125n 0.630373
+      1249023.4375n 0.627388 1250976.5625n 0.624386 1252929.6875n 0.621370 1254882.8125n 0.618341
+      1256835.9375n 0.615301 1258789.0625n 0.612252 1260742.1875n 0.609196 1262695.3125n 0.606133
+      1264648.4375n 0.603068 1266601.5625n 0.600000 1268554.6875n 0.596932 1270507.8125n 0.593867
+      1272460.9375n 0.590804 1274414.0625n 0.587748 1276367.1875n 0.584699 1278320.3125n 0.581659
+      1280273.4375n 0.578630 1282226.5625n 0.575614 1284179.6875n 0.572612 1286132.8125n 0.569627
+      1288085.9375n 0.566661 1290039.0625n 0.563714 1291992.1875n 0.560790 1293945.3125n 0.557889
+      1295898.4375n 0.555013 1297851.5625n 0.552165 1299804.6875n 0.549345 1301757.8125n 0.546556
+      1303710.9375n 0.543799 1305664.0625n 0.541075 1307617.1875n 0.538388 1309570.3125n 0.535737
+      1311523.4375n 0.533125 1313476.5625n 0.530554 1315429.6875n 0.528024 1317382.8125n 0.525538
+      1319335.9375n 0.523096 1321289.0625n 0.520701 1323242.1875n 0.518353 1325195.3125n 0.516055
+      1327148.4375n 0.513807 1329101.5625n 0.511612 1331054.6875n 0.509469 1333007.8125n 0.507381
+      1334960.9375n 0.505349 1336914.0625n 0.503374 1338867.1875n 0.501457 1340820.3125n 0.499599
+      1342773.4375n 0.497802 1344726.5625n 0.496066 1346679.6875n 0.494393 1348632.8125n 0.492784
+      1350585.9375n 0.491239 1352539.0625n 0.489760 1354492.1875n 0.488347 1356445.3125n 0.487001
+      1358398.4375n 0.485724 1360351.5625n 0.484515 1362304.6875n 0.483376 1364257.8125n 0.482307
+      1366210.9375n 0.481309 1368164.0625n 0.480382 1370117.1875n 0.479528 1372070.3125n 0.478746
+      1374023.4375n 0.478037 1375976.5625n 0.477402 1377929.6875n 0.476840 1379882.8125n 0.476353
+      1381835.9375n 0.475940 1383789.0625n 0.475602 1385742.1875n 0.475339 1387695.3125n 0.475151
+      1389648.4375n 0.475038 1391601.5625n 0.475000 1393554.6875n 0.475038 1395507.8125n 0.475151
+      1397460.9375n 0.475339 1399414.0625n 0.475602 1401367.1875n 0.475940 1403320.3125n 0.476353
+      1405273.4375n 0.476840 1407226.5625n 0.477402 1409179.6875n 0.478037 1411132.8125n 0.478746
+      1413085.9375n 0.479528 1415039.0625n 0.480382 1416992.1875n 0.481309 1418945.3125n 0.482307
+      1420898.4375n 0.483376 1422851.5625n 0.484515 1424804.6875n 0.485724 1426757.8125n 0.487001
+      1428710.9375n 0.488347 1430664.0625n 0.489760 1432617.1875n 0.491239 1434570.3125n 0.492784
+      1436523.4375n 0.494393 1438476.5625n 0.496066 1440429.6875n 0.497802 1442382.8125n 0.499599
+      1444335.9375n 0.501457 1446289.0625n 0.503374 1448242.1875n 0.505349 1450195.3125n 0.507381
+      1452148.4375n 0.509469 1454101.5625n 0.511612 1456054.6875n 0.513807 1458007.8125n 0.516055
+      1459960.9375n 0.518353 1461914.0625n 0.520701 1463867.1875n 0.523096 1465820.3125n 0.525538
+      1467773.4375n 0.528024 1469726.5625n 0.530554 1471679.6875n 0.533125 1473632.8125n 0.535737
+      1475585.9375n 0.538388 1477539.0625n 0.541075 1479492.1875n 0.543799 1481445.3125n 0.546556
+      1483398.4375n 0.549345 1485351.5625n 0.552165 1487304.6875n 0.555013 1489257.8125n 0.557889
+      1491210.9375n 0.560790 1493164.0625n 0.563714 1495117.1875n 0.566661 1497070.3125n 0.569627
+      1499023.4375n 0.572612 1500976.5625n 0.575614 1502929.6875n 0.578630 1504882.8125n 0.581659
+      1506835.9375n 0.584699 1508789.0625n 0.587748 1510742.1875n 0.590804 1512695.3125n 0.593867
+      1514648.4375n 0.596932 1516601.5625n 0.600000 1518554.6875n 0.603068 1520507.8125n 0.606133
+      1522460.9375n 0.609196 1524414.0625n 0.612252 1526367.1875n 0.615301 1528320.3125n 0.618341
+      1530273.4375n 0.621370)
RINP   inps  inp   1k
VINN   inns  0     pwl(0 0.600000 976.5625n 0.600000 2929.6875n 0.600000 4882.8125n 0.600000
+      6835.9375n 0.600000 8789.0625n 0.600000 10742.1875n 0.600000 12695.3125n 0.600000
+      14648.4375n 0.600000 16601.5625n 0.600000 18554.6875n 0.596932 20507.8125n 0.593867
+      22460.9375n 0.590804 24414.0625n 0.587748 26367.1875n 0.584699 28320.3125n 0.581659
+      30273.4375n 0.578630 32226.5625n 0.575614 34179.6875n 0.572612 36132.8125n 0.569627
+      38085.9375n 0.566661 40039.0625n 0.563714 41992.1875n 0.560790 43945.3125n 0.557889
+      45898.4375n 0.555013 47851.5625n 0.552165 49804.6875n 0.549345 51757.8125n 0.546556
+      53710.9375n 0.543799 55664.0625n 0.541075 57617.1875n 0.538388 59570.3125n 0.535737
+      61523.4375n 0.533125 63476.5625n 0.530554 65429.6875n 0.528024 67382.8125n 0.525538
+      69335.9375n 0.523096 71289.0625n 0.520701 73242.1875n 0.518353 75195.3125n 0.516055
+      77148.4375n 0.513807 79101.5625n 0.511612 81054.6875n 0.509469 83007.8125n 0.507381
+      84960.9375n 0.505349 86914.0625n 0.503374 88867.1875n 0.501457 90820.3125n 0.499599
+      92773.4375n 0.497802 94726.5625n 0.496066 96679.6875n 0.494393 98632.8125n 0.492784
+      100585.9375n 0.491239 102539.0625n 0.489760 104492.1875n 0.488347 106445.3125n 0.487001
+      108398.4375n 0.485724 110351.5625n 0.484515 112304.6875n 0.483376 114257.8125n 0.482307
+      116210.9375n 0.481309 118164.0625n 0.480382 120117.1875n 0.479528 122070.3125n 0.478746
+      124023.4375n 0.478037 125976.5625n 0.477402 127929.6875n 0.476840 129882.8125n 0.476353
+      131835.9375n 0.475940 133789.0625n 0.475602 135742.1875n 0.475339 137695.3125n 0.475151
+      139648.4375n 0.475038 141601.5625n 0.475000 143554.6875n 0.475038 145507.8125n 0.475151
+      147460.9375n 0.475339 149414.0625n 0.475602 151367.1875n 0.475940 153320.3125n 0.476353
+      155273.4375n 0.476840 157226.5625n 0.477402 159179.6875n 0.478037 161132.8125n 0.478746
+      163085.9375n 0.479528 165039.0625n 0.480382 166992.1875n 0.481309 168945.3125n 0.482307
+      170898.4375n 0.483376 172851.5625n 0.484515 174804.6875n 0.485724 176757.8125n 0.487001
+      178710.9375n 0.488347 180664.0625n 0.489760 182617.1875n 0.491239 184570.3125n 0.492784
+      186523.4375n 0.494393 188476.5625n 0.496066 190429.6875n 0.497802 192382.8125n 0.499599
+      194335.9375n 0.501457 196289.0625n 0.503374 198242.1875n 0.505349 200195.3125n 0.507381
+      202148.4375n 0.509469 204101.5625n 0.511612 206054.6875n 0.513807 208007.8125n 0.516055
+      209960.9375n 0.518353 211914.0625n 0.520701 213867.1875n 0.523096 215820.3125n 0.525538
+      217773.4375n 0.528024 219726.5625n 0.530554 221679.6875n 0.533125 223632.8125n 0.535737
+      225585.9375n 0.538388 227539.0625n 0.541075 229492.1875n 0.543799 231445.3125n 0.546556
+      233398.4375n 0.549345 235351.5625n 0.552165 237304.6875n 0.555013 239257.8125n 0.557889
+      241210.9375n 0.560790 243164.0625n 0.563714 245117.1875n 0.566661 247070.3125n 0.569627
+      249023.4375n 0.572612 250976.5625n 0.575614 252929.6875n 0.578630 254882.8125n 0.581659
+      256835.9375n 0.584699 258789.0625n 0.587748 260742.1875n 0.590804 262695.3125n 0.593867
+      264648.4375n 0.596932 266601.5625n 0.600000 268554.6875n 0.603068 270507.8125n 0.606133
+      272460.9375n 0.609196 274414.0625n 0.612252 276367.1875n 0.615301 278320.3125n 0.618341
+      280273.4375n 0.621370 282226.5625n 0.624386 284179.6875n 0.627388 286132.8125n 0.630373
+      288085.9375n 0.633339 290039.0625n 0.636286 291992.1875n 0.639210 293945.3125n 0.642111
+      295898.4375n 0.644987 297851.5625n 0.647835 299804.6875n 0.650655 301757.8125n 0.653444
+      303710.9375n 0.656201 305664.0625n 0.658925 307617.1875n 0.661612 309570.3125n 0.664263
+      311523.4375n 0.666875 313476.5625n 0.669446 315429.6875n 0.671976 317382.8125n 0.674462
+      319335.9375n 0.676904 321289.0625n 0.679299 323242.1875n 0.681647 325195.3125n 0.683945
+      327148.4375n 0.686193 329101.5625n 0.688388 331054.6875n 0.690531 333007.8125n 0.692619
+      334960.9375n 0.694651 336914.0625n 0.696626 338867.1875n 0.698543 340820.3125n 0.700401
+      342773.4375n 0.702198 344726.5625n 0.703934 346679.6875n 0.705607 348632.8125n 0.707216
+      350585.9375n 0.708761 352539.0625n 0.710240 354492.1875n 0.711653 356445.3125n 0.712999
+      358398.4375n 0.714276 360351.5625n 0.715485 362304.6875n 0.716624 364257.8125n 0.717693
+      366210.9375n 0.718691 368164.0625n 0.719618 370117.1875n 0.720472 372070.3125n 0.721254
+      374023.4375n 0.721963 375976.5625n 0.722598 377929.6875n 0.723160 379882.8125n 0.723647
+      381835.9375n 0.724060 383789.0625n 0.724398 385742.1875n 0.724661 387695.3125n 0.724849
+      389648.4375n 0.724962 391601.5625n 0.725000 393554.6875n 0.724962 395507.8125n 0.724849
+      397460.9375n 0.724661 399414.0625n 0.724398 401367.1875n 0.724060 403320.3125n 0.723647
+      405273.4375n 0.723160 407226.5625n 0.722598 409179.6875n 0.721963 411132.8125n 0.721254
+      413085.9375n 0.720472 415039.0625n 0.719618 416992.1875n 0.718691 418945.3125n 0.717693
+      420898.4375n 0.716624 422851.5625n 0.715485 424804.6875n 0.714276 426757.8125n 0.712999
+      428710.9375n 0.711653 430664.0625n 0.710240 432617.1875n 0.708761 434570.3125n 0.707216
+      436523.4375n 0.705607 438476.5625n 0.703934 440429.6875n 0.702198 442382.8125n 0.700401
+      444335.9375n 0.698543 446289.0625n 0.696626 448242.1875n 0.694651 450195.3125n 0.692619
+      452148.4375n 0.690531 454101.5625n 0.688388 456054.6875n 0.686193 458007.8125n 0.683945
+      459960.9375n 0.681647 461914.0625n 0.679299 463867.1875n 0.676904 465820.3125n 0.674462
+      467773.4375n 0.671976 469726.5625n 0.669446 471679.6875n 0.666875 473632.8125n 0.664263
+      475585.9375n 0.661612 477539.0625n 0.658925 479492.1875n 0.656201 481445.3125n 0.653444
+      483398.4375n 0.650655 485351.5625n 0.647835 487304.6875n 0.644987 489257.8125n 0.642111
+      491210.9375n 0.639210 493164.0625n 0.636286 495117.1875n 0.633339 497070.3125n 0.630373
+      499023.4375n 0.627388 500976.5625n 0.624386 502929.6875n 0.621370 504882.8125n 0.618341
+      506835.9375n 0.615301 508789.0625n 0.612252 510742.1875n 0.609196 512695.3125n 0.606133
+      514648.4375n 0.603068 516601.5625n 0.600000 518554.6875n 0.596932 520507.8125n 0.593867
+      522460.9375n 0.590804 524414.0625n 0.587748 526367.1875n 0.584699 528320.3125n 0.581659
+      530273.4375n 0.578630 532226.5625n 0.575614 534179.6875n 0.572612 536132.8125n 0.569627
+      538085.9375n 0.566661 540039.0625n 0.563714 541992.1875n 0.560790 543945.3125n 0.557889
+      545898.4375n 0.555013 547851.5625n 0.552165 549804.6875n 0.549345 551757.8125n 0.546556
+      553710.9375n 0.543799 555664.0625n 0.541075 557617.1875n 0.538388 559570.3125n 0.535737
+      561523.4375n 0.533125 563476.5625n 0.530554 565429.6875n 0.528024 567382.8125n 0.525538
+      569335.9375n 0.523096 571289.0625n 0.520701 573242.1875n 0.518353 575195.3125n 0.516055
+      577148.4375n 0.513807 579101.5625n 0.511612 581054.6875n 0.509469 583007.8125n 0.507381
+      584960.9375n 0.505349 586914.0625n 0.503374 588867.1875n 0.501457 590820.3125n 0.499599
+      592773.4375n 0.497802 594726.5625n 0.496066 596679.6875n 0.494393 598632.8125n 0.492784
+      600585.9375n 0.491239 602539.0625n 0.489760 604492.1875n 0.488347 606445.3125n 0.487001
+      608398.4375n 0.485724 610351.5625n 0.484515 612304.6875n 0.483376 614257.8125n 0.482307
+      616210.9375n 0.481309 618164.0625n 0.480382 620117.1875n 0.479528 622070.3125n 0.478746
+      624023.4375n 0.478037 625976.5625n 0.477402 627929.6875n 0.476840 629882.8125n 0.476353
+      631835.9375n 0.475940 633789.0625n 0.475602 635742.1875n 0.475339 637695.3125n 0.475151
+      639648.4375n 0.475038 641601.5625n 0.475000 643554.6875n 0.475038 645507.8125n 0.475151
+      647460.9375n 0.475339 649414.0625n 0.475602 651367.1875n 0.475940 653320.3125n 0.476353
+      655273.4375n 0.476840 657226.5625n 0.477402 659179.6875n 0.478037 661132.8125n 0.478746
+      663085.9375n 0.479528 665039.0625n 0.480382 666992.1875n 0.481309 668945.3125n 0.482307
+      670898.4375n 0.483376 672851.5625n 0.484515 674804.6875n 0.485724 676757.8125n 0.487001
+      678710.9375n 0.488347 680664.0625n 0.489760 682617.1875n 0.491239 684570.3125n 0.492784
+      686523.4375n 0.494393 688476.5625n 0.496066 690429.6875n 0.497802 692382.8125n 0.499599
+      694335.9375n 0.501457 696289.0625n 0.503374 698242.1875n 0.505349 700195.3125n 0.507381
+      702148.4375n 0.509469 704101.5625n 0.511612 706054.6875n 0.513807 708007.8125n 0.516055
+      709960.9375n 0.518353 711914.0625n 0.520701 713867.1875n 0.523096 715820.3125n 0.525538
+      717773.4375n 0.528024 719726.5625n 0.530554 721679.6875n 0.533125 723632.8125n 0.535737
+      725585.9375n 0.538388 727539.0625n 0.541075 729492.1875n 0.543799 731445.3125n 0.546556
+      733398.4375n 0.549345 735351.5625n 0.552165 737304.6875n 0.555013 739257.8125n 0.557889
+      741210.9375n 0.560790 743164.0625n 0.563714 745117.1875n 0.566661 747070.3125n 0.569627
+      749023.4375n 0.572612 750976.5625n 0.575614 752929.6875n 0.578630 754882.8125n 0.581659
+      756835.9375n 0.584699 758789.0625n 0.587748 760742.1875n 0.590804 762695.3125n 0.593867
+      764648.4375n 0.596932 766601.5625n 0.600000 768554.6875n 0.603068 770507.8125n 0.606133
+      772460.9375n 0.609196 774414.0625n 0.612252 776367.1875n 0.615301 778320.3125n 0.618341
+      780273.4375n 0.621370 782226.5625n 0.624386 784179.6875n 0.627388 786132.8125n 0.630373
+      788085.9375n 0.633339 790039.0625n 0.636286 791992.1875n 0.639210 793945.3125n 0.642111
+      795898.4375n 0.644987 797851.5625n 0.647835 799804.6875n 0.650655 801757.8125n 0.653444
+      803710.9375n 0.656201 805664.0625n 0.658925 807617.1875n 0.661612 809570.3125n 0.664263
+      811523.4375n 0.666875 813476.5625n 0.669446 815429.6875n 0.671976 817382.8125n 0.674462
+      819335.9375n 0.676904 821289.0625n 0.679299 823242.1875n 0.681647 825195.3125n 0.683945
+      827148.4375n 0.686193 829101.5625n 0.688388 831054.6875n 0.690531 833007.8125n 0.692619
+      834960.9375n 0.694651 836914.0625n 0.696626 838867.1875n 0.698543 840820.3125n 0.700401
+      842773.4375n 0.702198 844726.5625n 0.703934 846679.6875n 0.705607 848632.8125n 0.707216
+      850585.9375n 0.708761 852539.0625n 0.710240 854492.1875n 0.711653 856445.3125n 0.712999
+      858398.4375n 0.714276 860351.5625n 0.715485 862304.6875n 0.716624 864257.8125n 0.717693
+      866210.9375n 0.718691 868164.0625n 0.719618 870117.1875n 0.720472 872070.3125n 0.721254
+      874023.4375n 0.721963 875976.5625n 0.722598 877929.6875n 0.723160 879882.8125n 0.723647
+      881835.9375n 0.724060 883789.0625n 0.724398 885742.1875n 0.724661 887695.3125n 0.724849
+      889648.4375n 0.724962 891601.5625n 0.725000 893554.6875n 0.724962 895507.8125n 0.724849
+      897460.9375n 0.724661 899414.0625n 0.724398 901367.1875n 0.724060 903320.3125n 0.723647
+      905273.4375n 0.723160 907226.5625n 0.722598 909179.6875n 0.721963 911132.8125n 0.721254
+      913085.9375n 0.720472 915039.0625n 0.719618 916992.1875n 0.718691 918945.3125n 0.717693
+      920898.4375n 0.716624 922851.5625n 0.715485 924804.6875n 0.714276 926757.8125n 0.712999
+      928710.9375n 0.711653 930664.0625n 0.710240 932617.1875n 0.708761 934570.3125n 0.707216
+      936523.4375n 0.705607 938476.5625n 0.703934 940429.6875n 0.702198 942382.8125n 0.700401
+      944335.9375n 0.698543 946289.0625n 0.696626 948242.1875n 0.694651 950195.3125n 0.692619
+      952148.4375n 0.690531 954101.5625n 0.688388 956054.6875n 0.686193 958007.8125n 0.683945
+      959960.9375n 0.681647 961914.0625n 0.679299 963867.1875n 0.676904 965820.3125n 0.674462
+      967773.4375n 0.671976 969726.5625n 0.669446 971679.6875n 0.666875 973632.8125n 0.664263
+      975585.9375n 0.661612 977539.0625n 0.658925 979492.1875n 0.656201 981445.3125n 0.653444
+      983398.4375n 0.650655 985351.5625n 0.647835 987304.6875n 0.644987 989257.8125n 0.642111
+      991210.9375n 0.639210 993164.0625n 0.636286 995117.1875n 0.633339 997070.3125n 0.630373
+      999023.4375n 0.627388 1000976.5625n 0.624386 1002929.6875n 0.621370 1004882.8125n 0.618341
+      1006835.9375n 0.615301 1008789.0625n 0.612252 1010742.1875n 0.609196 1012695.3125n 0.606133
+      1014648.4375n 0.603068 1016601.5625n 0.600000 1018554.6875n 0.596932 1020507.8125n 0.593867
+      1022460.9375n 0.590804 1024414.0625n 0.587748 1026367.1875n 0.584699 1028320.3125n 0.581659
+      1030273.4375n 0.578630 1032226.5625n 0.575614 1034179.6875n 0.572612 1036132.8125n 0.569627
+      1038085.9375n 0.566661 1040039.0625n 0.563714 1041992.1875n 0.560790 1043945.3125n 0.557889
+      1045898.4375n 0.555013 1047851.5625n 0.552165 1049804.6875n 0.549345 1051757.8125n 0.546556
+      1053710.9375n 0.543799 1055664.0625n 0.541075 1057617.1875n 0.538388 1059570.3125n 0.535737
+      1061523.4375n 0.533125 1063476.5625n 0.530554 1065429.6875n 0.528024 1067382.8125n 0.525538
+      1069335.9375n 0.523096 1071289.0625n 0.520701 1073242.1875n 0.518353 1075195.3125n 0.516055
+      1077148.4375n 0.513807 1079101.5625n 0.511612 1081054.6875n 0.509469 1083007.8125n 0.507381
+      1084960.9375n 0.505349 1086914.0625n 0.503374 1088867.1875n 0.501457 1090820.3125n 0.499599
+      1092773.4375n 0.497802 1094726.5625n 0.496066 1096679.6875n 0.494393 1098632.8125n 0.492784
+      1100585.9375n 0.491239 1102539.0625n 0.489760 1104492.1875n 0.488347 1106445.3125n 0.487001
+      1108398.4375n 0.485724 1110351.5625n 0.484515 1112304.6875n 0.483376 1114257.8125n 0.482307
+      1116210.9375n 0.481309 1118164.0625n 0.480382 1120117.1875n 0.479528 1122070.3125n 0.478746
+      1124023.4375n 0.478037 1125976.5625n 0.477402 1127929.6875n 0.476840 1129882.8125n 0.476353
+      1131835.9375n 0.475940 1133789.0625n 0.475602 1135742.1875n 0.475339 1137695.3125n 0.475151
+      1139648.4375n 0.475038 1141601.5625n 0.475000 1143554.6875n 0.475038 1145507.8125n 0.475151
+      1147460.9375n 0.475339 1149414.0625n 0.475602 1151367.1875n 0.475940 1153320.3125n 0.476353
+      1155273.4375n 0.476840 1157226.5625n 0.477402 1159179.6875n 0.478037 1161132.8125n 0.478746
+      1163085.9375n 0.479528 1165039.0625n 0.480382 1166992.1875n 0.481309 1168945.3125n 0.482307
+      1170898.4375n 0.483376 1172851.5625n 0.484515 1174804.6875n 0.485724 1176757.8125n 0.487001
+      1178710.9375n 0.488347 1180664.0625n 0.489760 1182617.1875n 0.491239 1184570.3125n 0.492784
+      1186523.4375n 0.494393 1188476.5625n 0.496066 1190429.6875n 0.497802 1192382.8125n 0.499599
+      1194335.9375n 0.501457 1196289.0625n 0.503374 1198242.1875n 0.505349 1200195.3125n 0.507381
+      1202148.4375n 0.509469 1204101.5625n 0.511612 1206054.6875n 0.513807 1208007.8125n 0.516055
+      1209960.9375n 0.518353 1211914.0625n 0.520701 1213867.1875n 0.523096 1215820.3125n 0.525538
+      1217773.4375n 0.528024 1219726.5625n 0.530554 1221679.6875n 0.533125 1223632.8125n 0.535737
+      1225585.9375n 0.538388 1227539.0625n 0.541075 1229492.1875n 0.543799 1231445.3125n 0.546556
+      1233398.4375n 0.549345 1235351.5625n 0.552165 1237304.6875n 0.555013 1239257.8125n 0.557889
+      1241210.9375n 0.560790 1243164.0625n 0.563714 1245117.1875n 0.566661 1247070.3125n 0.569627
+      1249023.4375n 0.572612 1250976.5625n 0.575614 1252929.6875n 0.578630 1254882.8125n 0.581659
+      1256835.9375n 0.584699 1258789.0625n 0.587748 1260742.1875n 0.590804 1262695.3125n 0.593867
+      1264648.4375n 0.596932 1266601.5625n 0.600000 1268554.6875n 0.603068 1270507.8125n 0.606133
+      1272460.9375n 0.609196 1274414.0625n 0.612252 1276367.1875n 0.615301 1278320.3125n 0.618341
+      1280273.4375n 0.621370 1282226.5625n 0.624386 1284179.6875n 0.627388 1286132.8125n 0.630373
+      1288085.9375n 0.633339 1290039.0625n 0.636286 1291992.1875n 0.639210 1293945.3125n 0.642111
+      1295898.4375n 0.644987 1297851.5625n 0.647835 1299804.6875n 0.650655 1301757.8125n 0.653444
+      1303710.9375n 0.656201 1305664.0625n 0.658925 1307617.1875n 0.661612 1309570.3125n 0.664263
+      1311523.4375n 0.666875 1313476.5625n 0.669446 1315429.6875n 0.671976 1317382.8125n 0.674462
+      1319335.9375n 0.676904 1321289.0625n 0.679299 1323242.1875n 0.681647 1325195.3125n 0.683945
+      1327148.4375n 0.686193 1329101.5625n 0.688388 1331054.6875n 0.690531 1333007.8125n 0.692619
+      1334960.9375n 0.694651 1336914.0625n 0.696626 1338867.1875n 0.698543 1340820.3125n 0.700401
+      1342773.4375n 0.702198 1344726.5625n 0.703934 1346679.6875n 0.705607 1348632.8125n 0.707216
+      1350585.9375n 0.708761 1352539.0625n 0.710240 1354492.1875n 0.711653 1356445.3125n 0.712999
+      1358398.4375n 0.714276 1360351.5625n 0.715485 1362304.6875n 0.716624 1364257.8125n 0.717693
+      1366210.9375n 0.718691 1368164.0625n 0.719618 1370117.1875n 0.720472 1372070.3125n 0.721254
+      1374023.4375n 0.721963 1375976.5625n 0.722598 1377929.6875n 0.723160 1379882.8125n 0.723647
+      1381835.9375n 0.724060 1383789.0625n 0.724398 1385742.1875n 0.724661 1387695.3125n 0.724849
+      1389648.4375n 0.724962 1391601.5625n 0.725000 1393554.6875n 0.724962 1395507.8125n 0.724849
+      1397460.9375n 0.724661 1399414.0625n 0.724398 1401367.1875n 0.724060 1403320.3125n 0.723647
+      1405273.4375n 0.723160 1407226.5625n 0.722598 1409179.6875n 0.721963 1411132.8125n 0.721254
+      1413085.9375n 0.720472 1415039.0625n 0.719618 1416992.1875n 0.718691 1418945.3125n 0.717693
+      1420898.4375n 0.716624 1422851.5625n 0.715485 1424804.6875n 0.714276 1426757.8125n 0.712999
+      1428710.9375n 0.711653 1430664.0625n 0.710240 1432617.1875n 0.708761 1434570.3125n 0.707216
+      1436523.4375n 0.705607 1438476.5625n 0.703934 1440429.6875n 0.702198 1442382.8125n 0.700401
+      1444335.9375n 0.698543 1446289.0625n 0.696626 1448242.1875n 0.694651 1450195.3125n 0.692619
+      1452148.4375n 0.690531 1454101.5625n 0.688388 1456054.6875n 0.686193 1458007.8125n 0.683945
+      1459960.9375n 0.681647 1461914.0625n 0.679299 1463867.1875n 0.676904 1465820.3125n 0.674462
+      1467773.4375n 0.671976 1469726.5625n 0.669446 1471679.6875n 0.666875 1473632.8125n 0.664263
+      1475585.9375n 0.661612 1477539.0625n 0.658925 1479492.1875n 0.656201 1481445.3125n 0.653444
+      1483398.4375n 0.650655 1485351.5625n 0.647835 1487304.6875n 0.644987 1489257.8125n 0.642111
+      1491210.9375n 0.639210 1493164.0625n 0.636286 1495117.1875n 0.633339 1497070.3125n 0.630373
+      1499023.4375n 0.627388 1500976.5625n 0.624386 1502929.6875n 0.621370 1504882.8125n 0.618341
+      1506835.9375n 0.615301 1508789.0625n 0.612252 1510742.1875n 0.609196 1512695.3125n 0.606133
+      1514648.4375n 0.603068 1516601.5625n 0.600000 1518554.6875n 0.596932 1520507.8125n 0.593867
+      1522460.9375n 0.590804 1524414.0625n 0.587748 1526367.1875n 0.584699 1528320.3125n 0.581659
+      1530273.4375n 0.578630)
RINN   inns  inn   1k

* ------------------------------------------------------------------------------
* controls, CAL off and trim code 32
* ------------------------------------------------------------------------------

VRSTI  rstis  0  pwl(0 {vdd} {rst*period + tctl} {vdd} {rst*period + tctl + edge} 0)
RRSTI  rstis  rsti   1k
VCAL   cals   0  0
RCAL   cals   cal    1k
VTSIGN tsigns 0  0
RTSIGN tsigns tsign  1k
VTMAG  tmags  0  0
RTMAG0 tmags  tmag0  1k
RTMAG1 tmags  tmag1  1k
RTMAG2 tmags  tmag2  1k
RTMAG3 tmags  tmag3  1k
RTMAG4 tmags  tmag4  1k
RTMAG5 tmags  tmag5  1k

* ------------------------------------------------------------------------------
* modulator and its loads
* ------------------------------------------------------------------------------

xdut   vdd vss inp inn vrefp vrefn clk cal rsti tsign tmag0 tmag1 tmag2 tmag3 tmag4 tmag5 d clkd sdm

XLD    d     vss   cparasitic c=10f
XLC    clkd  vss   cparasitic c=10f

.option rshunt=1e12 gmin=1e-11 itl4=1000 interp

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* python3 -m jerkfree.overload run takes this deck through the whole-circuit
* driver, which replaces the analysis. 8 cycles of reset, then 776 of the tone.
.tran {period/4} {784*period} 0 20n

.end
