* differential input, written by twinsar/levels.py
vdiff vdiff 0 pwl(
+ 0.0000n 0.000000 200.0000n 0.000000 300.0000n -0.074016 1293.9333n -0.074016 1294.9333n -0.063257 1295.9333n -0.052439
+ 1296.9333n -0.041570 1297.9333n -0.030662 1298.9333n -0.019725 1299.9333n -0.008770 1300.9333n 0.002194 1301.9333n 0.013155
+ 1302.9333n 0.024105 1303.9333n 0.035031 1304.9333n 0.045924 1305.9333n 0.056774 1306.9333n 0.067570 1307.9333n 0.078303
+ 1308.9333n 0.088961 1309.9333n 0.099535 1310.9333n 0.110015 1311.9333n 0.120390 1312.9333n 0.130652 1313.9333n 0.140791
+ 1314.9333n 0.150796 1315.9333n 0.160658 1316.9333n 0.170369 1317.9333n 0.179918 1318.9333n 0.189298 1319.9333n 0.198498
+ 1320.9333n 0.207510 1321.9333n 0.216327 1322.9333n 0.224938 1323.9333n 0.233337 1324.9333n 0.241515 1325.9333n 0.249465
+ 1326.9333n 0.257178 1327.9333n 0.264649 1328.9333n 0.271869 1329.2667n 0.274219 1329.9333n 0.278832 1330.9333n 0.285531
+ 1331.9333n 0.291960 1393.9333n 0.074016 1394.9333n 0.063257 1395.9333n 0.052439 1396.9333n 0.041570 1397.9333n 0.030662
+ 1398.9333n 0.019725 1399.9333n 0.008770 1400.9333n -0.002194 1401.9333n -0.013155 1402.9333n -0.024105 1403.9333n -0.035031
+ 1404.9333n -0.045924 1405.9333n -0.056774 1406.9333n -0.067570 1407.9333n -0.078303 1408.9333n -0.088961 1409.9333n -0.099535
+ 1410.9333n -0.110015 1411.9333n -0.120390 1412.9333n -0.130652 1413.9333n -0.140791 1414.9333n -0.150796 1415.9333n -0.160658
+ 1416.9333n -0.170369 1417.9333n -0.179918 1418.9333n -0.189298 1419.9333n -0.198498 1420.9333n -0.207510 1421.9333n -0.216327
+ 1422.9333n -0.224938 1423.9333n -0.233337 1424.9333n -0.241515 1425.9333n -0.249465 1426.9333n -0.257178 1427.9333n -0.264649
+ 1428.9333n -0.271869 1429.2667n -0.274219 1429.9333n -0.278832 1430.9333n -0.285531 1431.9333n -0.291960 1493.9333n -0.265772
+ 1494.9333n -0.274839 1495.9333n -0.283646 1496.9333n -0.292185 1497.9333n -0.300447 1498.9333n -0.308426 1499.9333n -0.316112
+ 1500.9333n -0.323500 1501.9333n -0.330582 1502.9333n -0.337351 1503.9333n -0.343800 1504.9333n -0.349925 1505.9333n -0.355719
+ 1506.9333n -0.361176 1507.9333n -0.366292 1508.9333n -0.371061 1509.9333n -0.375479 1510.9333n -0.379542 1511.9333n -0.383246
+ 1512.9333n -0.386587 1513.9333n -0.389563 1514.9333n -0.392170 1515.9333n -0.394407 1516.9333n -0.396270 1517.9333n -0.397758
+ 1518.9333n -0.398871 1519.9333n -0.399606 1520.9333n -0.399963 1521.9333n -0.399941 1522.9333n -0.399542 1523.9333n -0.398764
+ 1524.9333n -0.397610 1525.9333n -0.396079 1526.9333n -0.394173 1527.9333n -0.391895 1528.9333n -0.389246 1529.2667n -0.388281
+ 1529.9333n -0.386229 1530.9333n -0.382847 1531.9333n -0.379102 1593.9333n 0.356100 1594.9333n 0.355413 1595.9333n 0.354389
+ 1596.9333n 0.353030 1597.9333n 0.351337 1598.9333n 0.349312 1599.9333n 0.346956 1600.9333n 0.344272 1601.9333n 0.341263
+ 1602.9333n 0.337931 1603.9333n 0.334279 1604.9333n 0.330311 1605.9333n 0.326030 1606.9333n 0.321441 1607.9333n 0.316548
+ 1608.9333n 0.311356 1609.9333n 0.305869 1610.9333n 0.300093 1611.9333n 0.294033 1612.9333n 0.287695 1613.9333n 0.281085
+ 1614.9333n 0.274208 1615.9333n 0.267073 1616.9333n 0.259685 1617.9333n 0.252051 1618.9333n 0.244179 1619.9333n 0.236076
+ 1620.9333n 0.227749 1621.9333n 0.219208 1622.9333n 0.210458 1623.9333n 0.201510 1624.9333n 0.192371 1625.9333n 0.183050
+ 1626.9333n 0.173556 1627.9333n 0.163898 1628.9333n 0.154085 1629.2667n 0.150781 1629.9333n 0.144126 1630.9333n 0.134031
+ 1631.9333n 0.123809 1693.9333n -0.354327 1694.9333n -0.355368 1695.9333n -0.356073 1696.9333n -0.356441 1697.9333n -0.356472
+ 1698.9333n -0.356166 1699.9333n -0.355523 1700.9333n -0.354544 1701.9333n -0.353229 1702.9333n -0.351580 1703.9333n -0.349599
+ 1704.9333n -0.347287 1705.9333n -0.344646 1706.9333n -0.341680 1707.9333n -0.338390 1708.9333n -0.334780 1709.9333n -0.330854
+ 1710.9333n -0.326614 1711.9333n -0.322066 1712.9333n -0.317213 1713.9333n -0.312060 1714.9333n -0.306612 1715.9333n -0.300873
+ 1716.9333n -0.294851 1717.9333n -0.288549 1718.9333n -0.281974 1719.9333n -0.275133 1720.9333n -0.268031 1721.9333n -0.260676
+ 1722.9333n -0.253075 1723.9333n -0.245233 1724.9333n -0.237160 1725.9333n -0.228863 1726.9333n -0.220349 1727.9333n -0.211627
+ 1728.9333n -0.202705 1729.2667n -0.199688 1729.9333n -0.193591 1730.9333n -0.184293 1731.9333n -0.174822 1793.9333n 0.270449
+ 1794.9333n 0.279384 1795.9333n 0.288054 1796.9333n 0.296453 1797.9333n 0.304571 1798.9333n 0.312400 1799.9333n 0.319935
+ 1800.9333n 0.327167 1801.9333n 0.334089 1802.9333n 0.340695 1803.9333n 0.346979 1804.9333n 0.352935 1805.9333n 0.358557
+ 1806.9333n 0.363840 1807.9333n 0.368778 1808.9333n 0.373368 1809.9333n 0.377605 1810.9333n 0.381484 1811.9333n 0.385003
+ 1812.9333n 0.388157 1813.9333n 0.390945 1814.9333n 0.393362 1815.9333n 0.395408 1816.9333n 0.397079 1817.9333n 0.398375
+ 1818.9333n 0.399294 1819.9333n 0.399836 1820.9333n 0.399999 1821.9333n 0.399784 1822.9333n 0.399191 1823.9333n 0.398220
+ 1824.9333n 0.396872 1825.9333n 0.395149 1826.9333n 0.393053 1827.9333n 0.390584 1828.9333n 0.387746 1829.2667n 0.386719
+ 1829.9333n 0.384542 1830.9333n 0.380973 1831.9333n 0.377045 1893.9333n -0.356100 1894.9333n -0.355413 1895.9333n -0.354389
+ 1896.9333n -0.353030 1897.9333n -0.351337 1898.9333n -0.349312 1899.9333n -0.346956 1900.9333n -0.344272 1901.9333n -0.341263
+ 1902.9333n -0.337931 1903.9333n -0.334279 1904.9333n -0.330311 1905.9333n -0.326030 1906.9333n -0.321441 1907.9333n -0.316548
+ 1908.9333n -0.311356 1909.9333n -0.305869 1910.9333n -0.300093 1911.9333n -0.294033 1912.9333n -0.287695 1913.9333n -0.281085
+ 1914.9333n -0.274208 1915.9333n -0.267073 1916.9333n -0.259685 1917.9333n -0.252051 1918.9333n -0.244179 1919.9333n -0.236076
+ 1920.9333n -0.227749 1921.9333n -0.219208 1922.9333n -0.210458 1923.9333n -0.201510 1924.9333n -0.192371 1925.9333n -0.183050
+ 1926.9333n -0.173556 1927.9333n -0.163898 1928.9333n -0.154085 1929.2667n -0.150781 1929.9333n -0.144126 1930.9333n -0.134031
+ 1931.9333n -0.123809 1993.9333n 0.315395 1994.9333n 0.310136 1995.9333n 0.304583 1996.9333n 0.298741 1997.9333n 0.292618
+ 1998.9333n 0.286217 1999.9333n 0.279546 2000.9333n 0.272610 2001.9333n 0.265417 2002.9333n 0.257972 2003.9333n 0.250284
+ 2004.9333n 0.242359 2005.9333n 0.234204 2006.9333n 0.225828 2007.9333n 0.217238 2008.9333n 0.208443 2009.9333n 0.199451
+ 2010.9333n 0.190270 2011.9333n 0.180909 2012.9333n 0.171377 2013.9333n 0.161683 2014.9333n 0.151836 2015.9333n 0.141845
+ 2016.9333n 0.131720 2017.9333n 0.121471 2018.9333n 0.111107 2019.9333n 0.100637 2020.9333n 0.090073 2021.9333n 0.079423
+ 2022.9333n 0.068698 2023.9333n 0.057908 2024.9333n 0.047063 2025.9333n 0.036174 2026.9333n 0.025250 2027.9333n 0.014303
+ 2028.9333n 0.003342 2029.2667n -0.000313 2029.9333n -0.007622 2030.9333n -0.018578 2031.9333n -0.029518 2093.9333n -0.315395
+ 2094.9333n -0.310136 2095.9333n -0.304583 2096.9333n -0.298741 2097.9333n -0.292618 2098.9333n -0.286217 2099.9333n -0.279546
+ 2100.9333n -0.272610 2101.9333n -0.265417 2102.9333n -0.257972 2103.9333n -0.250284 2104.9333n -0.242359 2105.9333n -0.234204
+ 2106.9333n -0.225828 2107.9333n -0.217238 2108.9333n -0.208443 2109.9333n -0.199451 2110.9333n -0.190270 2111.9333n -0.180909
+ 2112.9333n -0.171377 2113.9333n -0.161683 2114.9333n -0.151836 2115.9333n -0.141845 2116.9333n -0.131720 2117.9333n -0.121471
+ 2118.9333n -0.111107 2119.9333n -0.100637 2120.9333n -0.090073 2121.9333n -0.079423 2122.9333n -0.068698 2123.9333n -0.057908
+ 2124.9333n -0.047063 2125.9333n -0.036174 2126.9333n -0.025250 2127.9333n -0.014303 2128.9333n -0.003342 2129.2667n 0.000313
+ 2129.9333n 0.007622 2130.9333n 0.018578 2131.9333n 0.029518 2193.9333n 0.354243 2194.9333n 0.355307 2195.9333n 0.356035
+ 2196.9333n 0.356427 2197.9333n 0.356481 2198.9333n 0.356198 2199.9333n 0.355578 2200.9333n 0.354622 2201.9333n 0.353330
+ 2202.9333n 0.351704 2203.9333n 0.349746 2204.9333n 0.347456 2205.9333n 0.344838 2206.9333n 0.341894 2207.9333n 0.338627
+ 2208.9333n 0.335039 2209.9333n 0.331134 2210.9333n 0.326916 2211.9333n 0.322389 2212.9333n 0.317557 2213.9333n 0.312424
+ 2214.9333n 0.306996 2215.9333n 0.301278 2216.9333n 0.295274 2217.9333n 0.288992 2218.9333n 0.282436 2219.9333n 0.275612
+ 2220.9333n 0.268529 2221.9333n 0.261191 2222.9333n 0.253606 2223.9333n 0.245781 2224.9333n 0.237724 2225.9333n 0.229441
+ 2226.9333n 0.220942 2227.9333n 0.212234 2228.9333n 0.203325 2229.2667n 0.200313 2229.9333n 0.194224 2230.9333n 0.184939
+ 2231.9333n 0.175479 2293.9333n -0.256899 2294.9333n -0.249176 2295.9333n -0.241218 2296.9333n -0.233032 2297.9333n -0.224625
+ 2298.9333n -0.216006 2299.9333n -0.207182 2300.9333n -0.198163 2301.9333n -0.188956 2302.9333n -0.179570 2303.9333n -0.170014
+ 2304.9333n -0.160298 2305.9333n -0.150430 2306.9333n -0.140420 2307.9333n -0.130277 2308.9333n -0.120010 2309.9333n -0.109631
+ 2310.9333n -0.099147 2311.9333n -0.088570 2312.9333n -0.077909 2313.9333n -0.067174 2314.9333n -0.056376 2315.9333n -0.045524
+ 2316.9333n -0.034629 2317.9333n -0.023702 2318.9333n -0.012752 2319.9333n -0.001790 2320.9333n 0.009173 2321.9333n 0.020128
+ 2322.9333n 0.031064 2323.9333n 0.041971 2324.9333n 0.052838 2325.9333n 0.063654 2326.9333n 0.074411 2327.9333n 0.085097
+ 2328.9333n 0.095703 2329.2667n 0.099219 2329.9333n 0.106218 2330.9333n 0.116633 2331.9333n 0.126938 2393.9333n 0.256899
+ 2394.9333n 0.249176 2395.9333n 0.241218 2396.9333n 0.233032 2397.9333n 0.224625 2398.9333n 0.216006 2399.9333n 0.207182
+ 2400.9333n 0.198163 2401.9333n 0.188956 2402.9333n 0.179570 2403.9333n 0.170014 2404.9333n 0.160298 2405.9333n 0.150430
+ 2406.9333n 0.140420 2407.9333n 0.130277 2408.9333n 0.120010 2409.9333n 0.109631 2410.9333n 0.099147 2411.9333n 0.088570
+ 2412.9333n 0.077909 2413.9333n 0.067174 2414.9333n 0.056376 2415.9333n 0.045524 2416.9333n 0.034629 2417.9333n 0.023702
+ 2418.9333n 0.012752 2419.9333n 0.001790 2420.9333n -0.009173 2421.9333n -0.020128 2422.9333n -0.031064 2423.9333n -0.041971
+ 2424.9333n -0.052838 2425.9333n -0.063654 2426.9333n -0.074411 2427.9333n -0.085097 2428.9333n -0.095703 2429.2667n -0.099219
+ 2429.9333n -0.106218 2430.9333n -0.116633 2431.9333n -0.126938 2493.9333n 0.078163 2494.9333n 0.090190 2495.9333n 0.102131
+ 2496.9333n 0.113976 2497.9333n 0.125712 2498.9333n 0.137330 2499.9333n 0.148818 2500.9333n 0.160166 2501.9333n 0.171361
+ 2502.9333n 0.182395 2503.9333n 0.193256 2504.9333n 0.203934 2505.9333n 0.214420 2506.9333n 0.224702 2507.9333n 0.234772
+ 2508.9333n 0.244620 2509.9333n 0.254237 2510.9333n 0.263613 2511.9333n 0.272740 2512.9333n 0.281609 2513.9333n 0.290211
+ 2514.9333n 0.298539 2515.9333n 0.306584 2516.9333n 0.314340 2517.9333n 0.321798 2518.9333n 0.328952 2519.9333n 0.335795
+ 2520.9333n 0.342320 2521.9333n 0.348521 2522.9333n 0.354393 2523.9333n 0.359929 2524.9333n 0.365125 2525.9333n 0.369976
+ 2526.9333n 0.374476 2527.9333n 0.378623 2528.9333n 0.382411 2529.2667n 0.383594 2529.9333n 0.385838 2530.9333n 0.388899
+ 2531.9333n 0.391593 2593.9333n -0.078163 2594.9333n -0.090190 2595.9333n -0.102131 2596.9333n -0.113976 2597.9333n -0.125712
+ 2598.9333n -0.137330 2599.9333n -0.148818 2600.9333n -0.160166 2601.9333n -0.171361 2602.9333n -0.182395 2603.9333n -0.193256
+ 2604.9333n -0.203934 2605.9333n -0.214420 2606.9333n -0.224702 2607.9333n -0.234772 2608.9333n -0.244620 2609.9333n -0.254237
+ 2610.9333n -0.263613 2611.9333n -0.272740 2612.9333n -0.281609 2613.9333n -0.290211 2614.9333n -0.298539 2615.9333n -0.306584
+ 2616.9333n -0.314340 2617.9333n -0.321798 2618.9333n -0.328952 2619.9333n -0.335795 2620.9333n -0.342320 2621.9333n -0.348521
+ 2622.9333n -0.354393 2623.9333n -0.359929 2624.9333n -0.365125 2625.9333n -0.369976 2626.9333n -0.374476 2627.9333n -0.378623
+ 2628.9333n -0.382411 2629.2667n -0.383594 2629.9333n -0.385838 2630.9333n -0.388899 2631.9333n -0.391593 2693.9333n -0.074016
+ 2694.9333n -0.063257 2695.9333n -0.052439 2696.9333n -0.041570 2697.9333n -0.030662 2698.9333n -0.019725 2699.9333n -0.008770
+ 2700.9333n 0.002194 2701.9333n 0.013155 2702.9333n 0.024105 2703.9333n 0.035031 2704.9333n 0.045924 2705.9333n 0.056774
+ 2706.9333n 0.067570 2707.9333n 0.078303 2708.9333n 0.088961 2709.9333n 0.099535 2710.9333n 0.110015 2711.9333n 0.120390
+ 2712.9333n 0.130652 2713.9333n 0.140791 2714.9333n 0.150796 2715.9333n 0.160658 2716.9333n 0.170369 2717.9333n 0.179918
+ 2718.9333n 0.189298 2719.9333n 0.198498 2720.9333n 0.207510 2721.9333n 0.216327 2722.9333n 0.224938 2723.9333n 0.233337
+ 2724.9333n 0.241515 2725.9333n 0.249465 2726.9333n 0.257178 2727.9333n 0.264649 2728.9333n 0.271869 2729.2667n 0.274219
+ 2729.9333n 0.278832 2730.9333n 0.285531 2731.9333n 0.291960 2793.9333n 0.074016 2794.9333n 0.063257 2795.9333n 0.052439
+ 2796.9333n 0.041570 2797.9333n 0.030662 2798.9333n 0.019725 2799.9333n 0.008770 2800.9333n -0.002194 2801.9333n -0.013155
+ 2802.9333n -0.024105 2803.9333n -0.035031 2804.9333n -0.045924 2805.9333n -0.056774 2806.9333n -0.067570 2807.9333n -0.078303
+ 2808.9333n -0.088961 2809.9333n -0.099535 2810.9333n -0.110015 2811.9333n -0.120390 2812.9333n -0.130652 2813.9333n -0.140791
+ 2814.9333n -0.150796 2815.9333n -0.160658 2816.9333n -0.170369 2817.9333n -0.179918 2818.9333n -0.189298 2819.9333n -0.198498
+ 2820.9333n -0.207510 2821.9333n -0.216327 2822.9333n -0.224938 2823.9333n -0.233337 2824.9333n -0.241515 2825.9333n -0.249465
+ 2826.9333n -0.257178 2827.9333n -0.264649 2828.9333n -0.271869 2829.2667n -0.274219 2829.9333n -0.278832 2830.9333n -0.285531
+ 2831.9333n -0.291960) td={aperture}
