# The scaling study's misses, per pair of corners: what `scale` warns with.
# Written by bin/uscurve scaling (report/scaling.tcl) with reports/scaling.md; do not edit.
return {
    {tt_025C_1v80 tt_025C_1v20} {
        {class cell_rise median -0.10680192612985902 worst -0.6362051008361559 beyond 3657 n 5170 text {cell_rise worst -63.6%, median -10.7%, 3657 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.2830599340376957 worst -1.1536294676786623 beyond 4524 n 5170 text {cell_fall worst -115.4%, median -28.3%, 4524 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.13232441201918438 worst 1.1500827177896107 beyond 4373 n 5170 text {rise_transition worst +115.0%, median +13.2%, 4373 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.11372436638180293 worst 0.5482206454707425 beyond 3780 n 5170 text {fall_transition worst +54.8%, median +11.4%, 3780 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.07936434233391793 worst -0.9758708128951785 beyond 2476 n 3948 text {output_current worst -97.6%, median -7.9%, 2476 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.012498401273153171 worst 0.06967793806387786 beyond 9 n 57 text {capacitance worst +7.0%, median +1.2%, 9 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.05696038212695699 worst 0.49331024261816375 beyond 5822 n 8352 text {receiver_capacitance worst +49.3%, median +5.7%, 5822 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v80 tt_025C_0v80} {
        {class cell_rise median -0.12370629831996041 worst 1.0184516456326533 beyond 3975 n 5170 text {cell_rise worst +101.8%, median -12.4%, 3975 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.546370940678155 worst -1.1210287279014681 beyond 5137 n 5170 text {cell_fall worst -112.1%, median -54.6%, 5137 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.12116009725192357 worst 1.451836664472868 beyond 4176 n 5170 text {rise_transition worst +145.2%, median +12.1%, 4176 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.13445660057729208 worst -0.7823726768778765 beyond 4016 n 5170 text {fall_transition worst -78.2%, median +13.4%, 4016 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.24420533713388487 worst -1.1221877649963792 beyond 3292 n 3948 text {output_current worst -112.2%, median -24.4%, 3292 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.006576684024342259 worst 0.09902302247829449 beyond 17 n 57 text {capacitance worst +9.9%, median +0.7%, 17 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.1182058137199265 worst 0.8300456018471711 beyond 6296 n 8352 text {receiver_capacitance worst +83.0%, median +11.8%, 6296 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v80 tt_025C_0v60} {
        {class cell_rise median -0.14013744642896034 worst -0.751135013957296 beyond 4153 n 5170 text {cell_rise worst -75.1%, median -14.0%, 4153 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.5167551758158311 worst -1.1245302710157212 beyond 5064 n 5170 text {cell_fall worst -112.5%, median -51.7%, 5064 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.13608853768754647 worst 1.4502867061078641 beyond 4405 n 5170 text {rise_transition worst +145.0%, median +13.6%, 4405 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.08372937052555865 worst 0.8056674182960962 beyond 3797 n 5170 text {fall_transition worst +80.6%, median +8.4%, 3797 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.2332993603651376 worst -1.1257205552169394 beyond 3323 n 3948 text {output_current worst -112.6%, median -23.3%, 3323 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.008569608975911271 worst 0.09482435863520874 beyond 15 n 57 text {capacitance worst +9.5%, median +0.9%, 15 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.0957517558940231 worst 0.7662862481068744 beyond 5903 n 8352 text {receiver_capacitance worst +76.6%, median +9.6%, 5903 of 8352 points beyond the bound (3 %)}}
        {class leakage_power median -0.001343865515712745 worst -0.02620109802076966 beyond 1 n 59 text {leakage_power worst -2.6%, median -0.1%, 1 of 59 points beyond the bound (2 %)}}
    }
    {tt_025C_1v80 tt_025C_0v40} {
        {class cell_rise median -0.1288942209358804 worst -0.702173054911003 beyond 4084 n 5170 text {cell_rise worst -70.2%, median -12.9%, 4084 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.43601054488514285 worst -1.3901569091139532 beyond 4952 n 5170 text {cell_fall worst -139.0%, median -43.6%, 4952 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.08327085431030723 worst 1.1925078874124713 beyond 4059 n 5170 text {rise_transition worst +119.3%, median +8.3%, 4059 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.050403041646008444 worst -0.6455756025315333 beyond 3632 n 5170 text {fall_transition worst -64.6%, median -5.0%, 3632 of 5170 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.1885178076409123 worst -1.3939567422611587 beyond 3225 n 3948 text {output_current worst -139.4%, median -18.9%, 3225 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.004840149820542267 worst -0.09129018927722454 beyond 12 n 57 text {capacitance worst -9.1%, median +0.5%, 12 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.05116644348054959 worst 0.5926660934564375 beyond 5906 n 8352 text {receiver_capacitance worst +59.3%, median +5.1%, 5906 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v20 tt_025C_1v80} {
        {class cell_rise median 0.08142630402237575 worst 2.098492161314769 beyond 4487 n 7332 text {cell_rise worst +209.8%, median +8.1%, 4487 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.25679336857902557 worst 3702.6135164963225 beyond 6104 n 7332 text {cell_fall worst +3704x, median +25.7%, 6104 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.09492706060095611 worst -0.5481166716888042 beyond 5848 n 7332 text {rise_transition worst -54.8%, median -9.5%, 5848 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.07739882880830044 worst 0.4245293399798655 beyond 4588 n 7332 text {fall_transition worst +42.5%, median -7.7%, 4588 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.16678926983452896 worst 271.73181482973973 beyond 2932 n 3948 text {output_current worst +273x, median +16.7%, 2932 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median -0.012344133961184328 worst -0.06513917517068347 beyond 9 n 57 text {capacitance worst -6.5%, median -1.2%, 9 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median -0.05855408792288069 worst 0.35871852833893453 beyond 5992 n 8352 text {receiver_capacitance worst +35.9%, median -5.9%, 5992 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_1v20 tt_025C_0v80} {
        {class cell_rise median -0.010279536291052957 worst 0.6613308989393457 beyond 2863 n 6721 text {cell_rise worst +66.1%, median -1.0%, 2863 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.21228978234073728 worst -0.6463539583035196 beyond 6501 n 6721 text {cell_fall worst -64.6%, median -21.2%, 6501 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.016137449710183018 worst 0.37543804064670816 beyond 2833 n 6721 text {rise_transition worst +37.5%, median -1.6%, 2833 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.023810077165391016 worst -0.6900451981496631 beyond 2602 n 6721 text {fall_transition worst -69.0%, median -2.4%, 2602 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.10069382416448214 worst 0.659513746293995 beyond 2762 n 3948 text {output_current worst +66.0%, median -10.1%, 2762 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median -0.000778219045279842 worst -0.05677044176039231 beyond 6 n 57 text {capacitance worst -5.7%, median -0.1%, 6 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.04196423260287549 worst 0.4139482543834696 beyond 5135 n 8352 text {receiver_capacitance worst +41.4%, median +4.2%, 5135 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v80 tt_025C_1v20} {
        {class cell_rise median 0.009344548651300895 worst -0.43426019994353915 beyond 2996 n 6721 text {cell_rise worst -43.4%, median +0.9%, 2996 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.2698242046937224 worst 2.0570760575599683 beyond 6508 n 6721 text {cell_fall worst +205.7%, median +27.0%, 6508 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.016474078097594623 worst -0.38806963860329063 beyond 2783 n 6721 text {rise_transition worst -38.8%, median +1.6%, 2783 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.027945603389109175 worst 2.2257623363898817 beyond 2558 n 6721 text {fall_transition worst +222.6%, median +2.8%, 2558 of 6721 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.09784895700789198 worst 2.0544798586874213 beyond 2793 n 3948 text {output_current worst +205.4%, median +9.8%, 2793 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.000778840933351983 worst 0.060187304413721554 beyond 5 n 57 text {capacitance worst +6.0%, median +0.1%, 5 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median -0.03730188327919033 worst -0.26977405141919547 beyond 4979 n 8352 text {receiver_capacitance worst -27.0%, median -3.7%, 4979 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v80 tt_025C_0v60} {
        {class cell_rise median 0.008608785440727091 worst -0.16278015964590986 beyond 471 n 7332 text {cell_rise worst -16.3%, median +0.9%, 471 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.011747327982975016 worst 0.43761283860902644 beyond 2033 n 7332 text {cell_fall worst +43.8%, median +1.2%, 2033 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.009797786669809464 worst -0.16294682361554125 beyond 629 n 7332 text {rise_transition worst -16.3%, median +1.0%, 629 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.004673795850292435 worst 0.33176381512169645 beyond 2748 n 7332 text {fall_transition worst +33.2%, median +0.5%, 2748 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.006075343373091405 worst 0.43669656335448886 beyond 718 n 3948 text {output_current worst +43.7%, median +0.6%, 718 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class receiver_capacitance median -0.020846682830965645 worst 0.0785116491317051 beyond 1068 n 8352 text {receiver_capacitance worst +7.9%, median -2.1%, 1068 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v60 tt_025C_0v80} {
        {class cell_rise median -0.008959554113394178 worst 0.17993694391264287 beyond 493 n 7332 text {cell_rise worst +18.0%, median -0.9%, 493 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.003038046624387519 worst -0.29627762323793344 beyond 1672 n 7332 text {cell_fall worst -29.6%, median -0.3%, 1672 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.009671871145435086 worst 0.142343877683885 beyond 499 n 7332 text {rise_transition worst +14.2%, median -1.0%, 499 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.005000907840297545 worst 0.28212324522555304 beyond 3537 n 7332 text {fall_transition worst +28.2%, median -0.5%, 3537 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.010717848895639426 worst -0.28350918203018155 beyond 567 n 3948 text {output_current worst -28.4%, median -1.1%, 567 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class receiver_capacitance median 0.021569479601907162 worst 0.10498197561421978 beyond 1405 n 8352 text {receiver_capacitance worst +10.5%, median +2.2%, 1405 of 8352 points beyond the bound (3 %)}}
    }
    {tt_025C_0v60 tt_025C_0v40} {
        {class cell_rise median 0.02323278384094011 worst 0.34735121686758025 beyond 1551 n 7332 text {cell_rise worst +34.7%, median +2.3%, 1551 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median 0.10267762043738182 worst 1.958827224562749 beyond 6033 n 7332 text {cell_fall worst +195.9%, median +10.3%, 6033 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median -0.01455453952211264 worst -0.4964654930326709 beyond 2870 n 7332 text {rise_transition worst -49.6%, median -1.5%, 2870 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median -0.02394987318017587 worst 1.0048062787299366 beyond 3638 n 7332 text {fall_transition worst +100.5%, median -2.4%, 3638 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median 0.04424086075236739 worst 1.2023986746900368 beyond 1890 n 3948 text {output_current worst +120.2%, median +4.4%, 1890 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median -0.004057901823127728 worst -0.04838445120314429 beyond 1 n 57 text {capacitance worst -4.8%, median -0.4%, 1 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median -0.023653305474257286 worst -0.19371329561748624 beyond 2944 n 8352 text {receiver_capacitance worst -19.4%, median -2.4%, 2944 of 8352 points beyond the bound (3 %)}}
        {class leakage_power median 0.000521562990860429 worst 0.02690730125671004 beyond 2 n 59 text {leakage_power worst +2.7%, median +0.1%, 2 of 59 points beyond the bound (2 %)}}
    }
    {tt_025C_0v40 tt_025C_0v60} {
        {class cell_rise median -0.02407131846497789 worst 0.301258650800297 beyond 1574 n 7332 text {cell_rise worst +30.1%, median -2.4%, 1574 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class cell_fall median -0.0901844784988948 worst -0.732469349454866 beyond 6069 n 7332 text {cell_fall worst -73.2%, median -9.0%, 6069 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class rise_transition median 0.01538601441041254 worst 0.9494226562923839 beyond 2936 n 7332 text {rise_transition worst +94.9%, median +1.5%, 2936 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class fall_transition median 0.03336220462565957 worst 1.6311456564126963 beyond 3876 n 7332 text {fall_transition worst +163.1%, median +3.3%, 3876 of 7332 points beyond the bound (5 %, 2 ps)}}
        {class output_current median -0.05702010988508883 worst -0.7353781460575767 beyond 2183 n 3948 text {output_current worst -73.5%, median -5.7%, 2183 of 3948 points beyond the bound (5 %, 2 ps)}}
        {class capacitance median 0.004074427631342799 worst 0.05084455562919723 beyond 1 n 57 text {capacitance worst +5.1%, median +0.4%, 1 of 57 points beyond the bound (3 %)}}
        {class receiver_capacitance median 0.027367429668101136 worst 0.2698889882656147 beyond 3713 n 8352 text {receiver_capacitance worst +27.0%, median +2.7%, 3713 of 8352 points beyond the bound (3 %)}}
        {class leakage_power median -0.0005195043756045059 worst -0.02620109802076966 beyond 2 n 59 text {leakage_power worst -2.6%, median -0.1%, 2 of 59 points beyond the bound (2 %)}}
    }
}
