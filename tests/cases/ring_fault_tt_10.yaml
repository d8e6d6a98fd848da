# VDD/2 crossings (ns) of a run of benches/ring.sp, written by tests/test_ring.py
# run: signoff sim signoff/sr_tia.toml ring --corner tt --schematic --samples 0 --at ring=10 -j 1 (ring of aa67e53, 175 devices)
# case: PYTHONPATH=.:benches:tests .venv/bin/python tests/test_ring.py DATA VDD RUN > CASE
end: 2490.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05, 270.05, 280.05, 290.05, 300.05, 310.05, 320.05, 330.05, 340.05, 350.05, 360.05, 370.05, 380.05, 390.05, 400.05, 410.05, 420.05, 430.05, 440.05, 450.05, 460.05, 470.05, 480.05, 490.05, 500.05, 510.05, 520.05, 530.05, 540.05, 550.05, 560.05, 570.05, 580.05, 590.05, 600.05, 610.05, 620.05, 630.05, 640.05, 650.05, 660.05, 670.05, 680.05, 690.05, 700.05, 710.05, 720.05, 730.05, 740.05, 750.05, 760.05, 770.05, 780.05, 790.05, 800.05, 810.05, 820.05, 830.05, 840.05, 850.05, 860.05, 870.05, 880.05, 890.05, 900.05, 910.05, 920.05, 930.05, 940.05, 950.05, 960.05, 970.05, 980.05, 990.05, 1000.05, 1010.05, 1020.05, 1030.05, 1040.05, 1050.05, 1060.05, 1070.05, 1080.05, 1090.05, 1100.05, 1110.05, 1120.05, 1130.05, 1140.05, 1150.05, 1160.05, 1170.05, 1180.05, 1190.05, 1200.05, 1210.05, 1220.05, 1230.05, 1240.05, 1250.05, 1260.05, 1270.05, 1280.05, 1290.05, 1300.05, 1310.05, 1320.05, 1330.05, 1340.05, 1350.05, 1360.05, 1370.05, 1380.05, 1390.05, 1400.05, 1410.05, 1420.05, 1430.05, 1440.05, 1450.05, 1460.05, 1470.05, 1480.05, 1490.05, 1500.05, 1510.05, 1520.05, 1530.05, 1540.05, 1550.05, 1560.05, 1570.05, 1580.05, 1590.05, 1600.05, 1610.05, 1620.05, 1630.05, 1640.05, 1650.05, 1660.05, 1670.05, 1680.05, 1690.05, 1700.05, 1710.05, 1720.05, 1730.05, 1740.05, 1750.05, 1760.05, 1770.05, 1780.05, 1790.05, 1800.05, 1810.05, 1820.05, 1830.05, 1840.05, 1850.05, 1860.05, 1870.05, 1880.05, 1890.05, 1900.05, 1910.05, 1920.05, 1930.05, 1940.05, 1950.05, 1960.05, 1970.05, 1980.05, 1990.05, 2000.05, 2010.05, 2020.05, 2030.05, 2040.05, 2050.05, 2060.05, 2070.05, 2080.05, 2090.05, 2100.05, 2110.05, 2120.05, 2130.05, 2140.05, 2150.05, 2160.05, 2170.05, 2180.05, 2190.05, 2200.05, 2210.05, 2220.05, 2230.05, 2240.05, 2250.05, 2260.05, 2270.05, 2280.05, 2290.05, 2300.05, 2310.05, 2320.05, 2330.05, 2340.05, 2350.05, 2360.05, 2370.05, 2380.05, 2390.05, 2400.05, 2410.05, 2420.05, 2430.05, 2440.05, 2450.05, 2460.05, 2470.05, 2480.05]}
  j1: {start: 1, edges: [30.685, 70.659, 110.783, 150.757, 190.684, 230.659, 270.782, 310.756, 350.684, 390.659, 430.783, 470.757, 510.684, 550.659, 590.783, 630.757, 670.683, 710.659, 750.783, 790.757, 830.684, 870.659, 910.783, 950.757, 990.684, 1030.659, 1070.783, 1110.756, 1150.683, 1190.659, 1230.783, 1270.757, 1310.684, 1350.659, 1390.783, 1430.757, 1470.684, 1510.659, 1550.783, 1590.757, 1630.684, 1670.659, 1710.783, 1750.757, 1790.683, 1830.659, 1870.783, 1910.756, 1950.683, 1990.659, 2030.783, 2070.757, 2110.684, 2150.659, 2190.783, 2230.757, 2270.683, 2310.659, 2350.783, 2390.757, 2430.684, 2470.659]}
  k0: {start: 0, edges: [70.82, 151.253, 230.833, 311.253, 390.835, 471.253, 550.833, 631.247, 710.822, 791.247, 870.839, 951.251, 1030.833, 1111.246, 1190.832, 1271.245, 1350.835, 1431.253, 1510.833, 1591.252, 1670.833, 1751.246, 1830.826, 1911.248, 1990.813, 2071.253, 2150.833, 2231.246, 2310.834, 2391.253, 2470.833]}
  k1: {start: 1, edges: [71.143, 150.915, 231.138, 310.911, 391.144, 470.915, 551.138, 630.912, 711.146, 790.91, 871.137, 950.916, 1031.139, 1110.911, 1191.138, 1270.915, 1351.145, 1430.915, 1511.138, 1590.916, 1671.139, 1750.911, 1831.13, 1910.918, 1991.147, 2070.913, 2151.138, 2230.91, 2311.145, 2390.915, 2471.138]}
  k2: {start: 0, edges: [70.962, 151.415, 230.934, 311.42, 390.93, 471.415, 550.934, 631.418, 710.922, 791.42, 870.934, 951.414, 1030.935, 1111.429, 1190.93, 1271.427, 1350.927, 1431.415, 1510.934, 1591.415, 1670.935, 1751.42, 1830.927, 1911.421, 1990.923, 2071.416, 2150.934, 2231.419, 2310.93, 2391.415, 2470.934]}
  k3: {start: 1, edges: [71.172, 150.947, 231.18, 310.945, 391.174, 470.948, 551.18, 630.955, 711.174, 790.955, 871.18, 950.95, 1031.179, 1110.955, 1191.18, 1270.954, 1351.174, 1430.948, 1511.18, 1590.948, 1671.179, 1750.955, 1831.181, 1910.954, 1991.174, 2070.948, 2151.179, 2230.958, 2311.174, 2390.948, 2471.18]}
  k4: {start: 0, edges: [70.869, 151.366, 230.853, 311.366, 390.856, 471.366, 550.853, 631.368, 710.849, 791.368, 870.854, 951.366, 1030.854, 1111.36, 1190.854, 1271.361, 1350.857, 1431.366, 1510.853, 1591.366, 1670.854, 1751.366, 1830.848, 1911.362, 1990.852, 2071.367, 2150.853, 2231.367, 2310.856, 2391.366, 2470.853]}
  sel: {start: 0, edges: [32.38, 192.514, 352.377, 512.514, 672.374, 832.514, 992.377, 1152.514, 1312.377, 1472.514, 1632.377, 1792.514, 1952.375, 2112.514, 2272.377, 2432.514]}
