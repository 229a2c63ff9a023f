# The scaling study's misses, per pair of corners: what `scale` warns with.
# Written by bin/uscurve scaling (report/scaling.tcl) with reports/scaling.md; do not edit.
return {
    {tt_025C_1v80 tt_025C_1v20} {
        {class cell_rise median -0.10790758545303578 worst -0.6362052737937608 beyond 3647 n 5170 text {cell_rise worst -63.6%, median -10.8%, 3647 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.2828579849923731 worst -1.153629351752225 beyond 4528 n 5170 text {cell_fall worst -115.4%, median -28.3%, 4528 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.13214584351228387 worst 1.1946315714122226 beyond 4371 n 5170 text {rise_transition worst +119.5%, median +13.2%, 4371 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.11334390274229447 worst 0.5699650041298094 beyond 3766 n 5170 text {fall_transition worst +57.0%, median +11.3%, 3766 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.0797119292665461 worst -0.9758708204938727 beyond 2473 n 3948 text {output_current worst -97.6%, median -8.0%, 2473 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.011747936079020586 worst 0.06967799135549065 beyond 8 n 57 text {capacitance worst +7.0%, median +1.2%, 8 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.05676350504032743 worst 0.4933104190377137 beyond 5834 n 8352 text {receiver_capacitance worst +49.3%, median +5.7%, 5834 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v80 tt_025C_0v80} {
        {class cell_rise median -0.12499636304791763 worst 1.0184498519403984 beyond 3956 n 5170 text {cell_rise worst +101.8%, median -12.5%, 3956 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.5463373796770674 worst -1.121026991169075 beyond 5137 n 5170 text {cell_fall worst -112.1%, median -54.6%, 5137 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.12171864975223018 worst 1.5210296092649325 beyond 4176 n 5170 text {rise_transition worst +152.1%, median +12.2%, 4176 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.13914872484564084 worst -0.7823717301527594 beyond 4017 n 5170 text {fall_transition worst -78.2%, median +13.9%, 4017 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.24454085696667652 worst -1.1221860282374532 beyond 3277 n 3948 text {output_current worst -112.2%, median -24.5%, 3277 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.0043803237487319915 worst 0.09902494595376825 beyond 15 n 57 text {capacitance worst +9.9%, median +0.4%, 15 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.11705592628981962 worst 0.8300581349062568 beyond 6305 n 8352 text {receiver_capacitance worst +83.0%, median +11.7%, 6305 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v80 tt_025C_0v60} {
        {class cell_rise median -0.1428701361264708 worst -0.7512461565016387 beyond 4117 n 5170 text {cell_rise worst -75.1%, median -14.3%, 4117 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.5168714275359065 worst -1.1244689490207422 beyond 5067 n 5170 text {cell_fall worst -112.4%, median -51.7%, 5067 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.1365032412715538 worst 1.5191191475303192 beyond 4406 n 5170 text {rise_transition worst +151.9%, median +13.7%, 4406 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.09116009759880264 worst 0.8468565178043685 beyond 3854 n 5170 text {fall_transition worst +84.7%, median +9.1%, 3854 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.23427969363023932 worst -1.1256586598494158 beyond 3296 n 3948 text {output_current worst -112.6%, median -23.4%, 3296 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.004286941971395769 worst 0.09487255856339483 beyond 14 n 57 text {capacitance worst +9.5%, median +0.4%, 14 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.09429253201238644 worst 0.7665956751714 beyond 5908 n 8352 text {receiver_capacitance worst +76.7%, median +9.4%, 5908 of 8352 points beyond the bound (3 %)}}
        {class leakage_power median -0.001343865515712745 worst -0.02620109802076966 beyond 1 n 59 text {leakage_power worst -2.6%, median -0.1%, 1 of 59 points beyond the bound (2 %)}}
    }
    {tt_025C_1v80 tt_025C_0v40} {
        {class cell_rise median -0.14530462857360632 worst -0.7046052803145331 beyond 4137 n 5170 text {cell_rise worst -70.5%, median -14.5%, 4137 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.43984919526331334 worst -1.3491362888028722 beyond 4984 n 5170 text {cell_fall worst -134.9%, median -44.0%, 4984 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.1042584571238864 worst 1.3267244758965622 beyond 4200 n 5170 text {rise_transition worst +132.7%, median +10.4%, 4200 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.02288467468608628 worst 0.6178953838446377 beyond 3656 n 5170 text {fall_transition worst +61.8%, median -2.3%, 3656 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.20152461526091403 worst -1.35253665123516 beyond 3250 n 3948 text {output_current worst -135.3%, median -20.2%, 3250 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 8.124849700020386e-5 worst -0.09140966929621669 beyond 10 n 57 text {capacitance worst -9.1%, median +0.0%, 10 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.04596145476264943 worst 0.6092610211303437 beyond 5931 n 8352 text {receiver_capacitance worst +60.9%, median +4.6%, 5931 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v20 tt_025C_1v80} {
        {class cell_rise median 0.08279254683732797 worst 2.0960908397484266 beyond 4468 n 7332 text {cell_rise worst +209.6%, median +8.3%, 4468 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.2568011374274148 worst 3702.3197704728464 beyond 6110 n 7332 text {cell_fall worst +3703x, median +25.7%, 6110 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.09460768952143864 worst -0.5575793887161243 beyond 5848 n 7332 text {rise_transition worst -55.8%, median -9.5%, 5848 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.0774129365567124 worst 0.4245292027174168 beyond 4577 n 7332 text {fall_transition worst +42.5%, median -7.7%, 4577 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.16772070214287788 worst 271.73349716072556 beyond 2921 n 3948 text {output_current worst +273x, median +16.8%, 2921 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median -0.011611522275120573 worst -0.06513921980456025 beyond 7 n 57 text {capacitance worst -6.5%, median -1.2%, 7 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median -0.05811986729143546 worst 0.35871900442522875 beyond 6013 n 8352 text {receiver_capacitance worst +35.9%, median -5.8%, 6013 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v20 tt_025C_0v80} {
        {class cell_rise median -0.01070292765118704 worst 0.6613294606161397 beyond 2798 n 6721 text {cell_rise worst +66.1%, median -1.1%, 2798 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.2122333043994248 worst -0.6463542734158039 beyond 6501 n 6721 text {cell_fall worst -64.6%, median -21.2%, 6501 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.01610064410238066 worst 0.3933727487276114 beyond 2817 n 6721 text {rise_transition worst +39.3%, median -1.6%, 2817 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.022610407121932175 worst -0.6900438806922352 beyond 2629 n 6721 text {fall_transition worst -69.0%, median -2.3%, 2629 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.10069337487444668 worst 0.6595122470825351 beyond 2738 n 3948 text {output_current worst +66.0%, median -10.1%, 2738 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median -0.0011338101712733153 worst -0.056615991852235974 beyond 6 n 57 text {capacitance worst -5.7%, median -0.1%, 6 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.0421674594712097 worst 0.4139642804713671 beyond 5117 n 8352 text {receiver_capacitance worst +41.4%, median +4.2%, 5117 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v80 tt_025C_1v20} {
        {class cell_rise median 0.0099916691267985 worst -0.43425968932121767 beyond 2927 n 6721 text {cell_rise worst -43.4%, median +1.0%, 2927 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.26982593356791906 worst 2.0570788042091825 beyond 6509 n 6721 text {cell_fall worst +205.7%, median +27.0%, 6509 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.01640414258400685 worst -0.39077987626236504 beyond 2775 n 6721 text {rise_transition worst -39.1%, median +1.6%, 2775 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.027305278604538154 worst 2.225748719615991 beyond 2597 n 6721 text {fall_transition worst +222.6%, median +2.7%, 2597 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.09774414511377837 worst 2.0544743868650177 beyond 2774 n 3948 text {output_current worst +205.4%, median +9.8%, 2774 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.0011351174460938738 worst 0.06001372685474731 beyond 5 n 57 text {capacitance worst +6.0%, median +0.1%, 5 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median -0.03746065366377537 worst -0.2697834997596596 beyond 4969 n 8352 text {receiver_capacitance worst -27.0%, median -3.7%, 4969 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v80 tt_025C_0v60} {
        {class cell_rise median 0.007399701983474652 worst -0.1627974657317446 beyond 370 n 7332 text {cell_rise worst -16.3%, median +0.7%, 370 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.01140078491569994 worst 0.43757186965418726 beyond 2029 n 7332 text {cell_fall worst +43.8%, median +1.1%, 2029 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.009847555845677347 worst -0.13635653051146862 beyond 596 n 7332 text {rise_transition worst -13.6%, median +1.0%, 596 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.004682247487474252 worst 0.3319385007945545 beyond 2789 n 7332 text {fall_transition worst +33.2%, median +0.5%, 2789 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.005004620050016443 worst 0.43665772320564966 beyond 685 n 3948 text {output_current worst +43.7%, median +0.5%, 685 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class receiver_capacitance median -0.021330204648036755 worst 0.07849403934920757 beyond 1113 n 8352 text {receiver_capacitance worst +7.8%, median -2.1%, 1113 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v60 tt_025C_0v80} {
        {class cell_rise median -0.007914685670048285 worst 0.1799609009331283 beyond 412 n 7332 text {cell_rise worst +18.0%, median -0.8%, 412 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.002844202217375078 worst -0.2962552692401636 beyond 1656 n 7332 text {cell_fall worst -29.6%, median -0.3%, 1656 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.009725900435530331 worst 0.13198641101346728 beyond 450 n 7332 text {rise_transition worst +13.2%, median -1.0%, 450 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.004967987987230988 worst 0.280003997612028 beyond 3518 n 7332 text {fall_transition worst +28.0%, median -0.5%, 3518 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.010024351874289458 worst -0.2834858202388249 beyond 530 n 3948 text {output_current worst -28.3%, median -1.0%, 530 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class receiver_capacitance median 0.022027740018118365 worst 0.10470336937675888 beyond 1508 n 8352 text {receiver_capacitance worst +10.5%, median +2.2%, 1508 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v60 tt_025C_0v40} {
        {class cell_rise median 0.0073204065574126575 worst 0.3246024489722992 beyond 765 n 7332 text {cell_rise worst +32.5%, median +0.7%, 765 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.09279689245093219 worst 1.6852878134132832 beyond 5806 n 7332 text {cell_fall worst +168.5%, median +9.3%, 5806 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.00998439654413076 worst -0.3287067582941568 beyond 2638 n 7332 text {rise_transition worst -32.9%, median -1.0%, 2638 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.025677906312114376 worst 1.0198447442567262 beyond 3612 n 7332 text {fall_transition worst +102.0%, median -2.6%, 3612 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.023905765909409307 worst 1.1650301094559803 beyond 1646 n 3948 text {output_current worst +116.5%, median +2.4%, 1646 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median -0.0035326318324076416 worst -0.046839211807012344 beyond 1 n 57 text {capacitance worst -4.7%, median -0.4%, 1 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median -0.022482256539625323 worst -0.19313990269045422 beyond 2802 n 8352 text {receiver_capacitance worst -19.3%, median -2.2%, 2802 of 8352 points beyond the bound (3 %)}}
        {class leakage_power median 0.000521562990860429 worst 0.02690730125671004 beyond 2 n 59 text {leakage_power worst +2.7%, median +0.1%, 2 of 59 points beyond the bound (2 %)}}
    }
    {tt_025C_0v40 tt_025C_0v60} {
        {class cell_rise median -0.009037117959016938 worst 0.30371614229586 beyond 821 n 7332 text {cell_rise worst +30.4%, median -0.9%, 821 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.08239404613101628 worst -0.6918974333477551 beyond 5817 n 7332 text {cell_fall worst -69.2%, median -8.2%, 5817 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.011000222451406277 worst 0.4905586013500246 beyond 2684 n 7332 text {rise_transition worst +49.1%, median +1.1%, 2684 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.03228103178175902 worst 0.7402776550361497 beyond 3819 n 7332 text {fall_transition worst +74.0%, median +3.2%, 3819 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.04186635865572725 worst -0.6946470498516477 beyond 1892 n 3948 text {output_current worst -69.5%, median -4.2%, 1892 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.0035451743919292745 worst 0.04914095810091085 beyond 1 n 57 text {capacitance worst +4.9%, median +0.4%, 1 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.024824916435830242 worst 0.28065449659821423 beyond 3506 n 8352 text {receiver_capacitance worst +28.1%, median +2.5%, 3506 of 8352 points beyond the bound (3 %)}}
        {class leakage_power median -0.0005195043756045059 worst -0.02620109802076966 beyond 2 n 59 text {leakage_power worst -2.6%, median -0.1%, 2 of 59 points beyond the bound (2 %)}}
    }
}
