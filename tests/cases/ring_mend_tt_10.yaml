# VDD/2 crossings (ns) of a run of benches/ring.sp, written by tests/test_ring.py
# run: signoff sim signoff/sr_tia.toml ring --corner tt --schematic --samples 0 --at ring=10 -j 1 (mended ring, 181 devices)
# case: PYTHONPATH=.:benches:tests .venv/bin/python tests/test_ring.py DATA VDD RUN > CASE
end: 2490.0
signals:
  clk: {start: 0, edges: [10.05, 20.05, 30.05, 40.05, 50.05, 60.05, 70.05, 80.05, 90.05, 100.05, 110.05, 120.05, 130.05, 140.05, 150.05, 160.05, 170.05, 180.05, 190.05, 200.05, 210.05, 220.05, 230.05, 240.05, 250.05, 260.05, 270.05, 280.05, 290.05, 300.05, 310.05, 320.05, 330.05, 340.05, 350.05, 360.05, 370.05, 380.05, 390.05, 400.05, 410.05, 420.05, 430.05, 440.05, 450.05, 460.05, 470.05, 480.05, 490.05, 500.05, 510.05, 520.05, 530.05, 540.05, 550.05, 560.05, 570.05, 580.05, 590.05, 600.05, 610.05, 620.05, 630.05, 640.05, 650.05, 660.05, 670.05, 680.05, 690.05, 700.05, 710.05, 720.05, 730.05, 740.05, 750.05, 760.05, 770.05, 780.05, 790.05, 800.05, 810.05, 820.05, 830.05, 840.05, 850.05, 860.05, 870.05, 880.05, 890.05, 900.05, 910.05, 920.05, 930.05, 940.05, 950.05, 960.05, 970.05, 980.05, 990.05, 1000.05, 1010.05, 1020.05, 1030.05, 1040.05, 1050.05, 1060.05, 1070.05, 1080.05, 1090.05, 1100.05, 1110.05, 1120.05, 1130.05, 1140.05, 1150.05, 1160.05, 1170.05, 1180.05, 1190.05, 1200.05, 1210.05, 1220.05, 1230.05, 1240.05, 1250.05, 1260.05, 1270.05, 1280.05, 1290.05, 1300.05, 1310.05, 1320.05, 1330.05, 1340.05, 1350.05, 1360.05, 1370.05, 1380.05, 1390.05, 1400.05, 1410.05, 1420.05, 1430.05, 1440.05, 1450.05, 1460.05, 1470.05, 1480.05, 1490.05, 1500.05, 1510.05, 1520.05, 1530.05, 1540.05, 1550.05, 1560.05, 1570.05, 1580.05, 1590.05, 1600.05, 1610.05, 1620.05, 1630.05, 1640.05, 1650.05, 1660.05, 1670.05, 1680.05, 1690.05, 1700.05, 1710.05, 1720.05, 1730.05, 1740.05, 1750.05, 1760.05, 1770.05, 1780.05, 1790.05, 1800.05, 1810.05, 1820.05, 1830.05, 1840.05, 1850.05, 1860.05, 1870.05, 1880.05, 1890.05, 1900.05, 1910.05, 1920.05, 1930.05, 1940.05, 1950.05, 1960.05, 1970.05, 1980.05, 1990.05, 2000.05, 2010.05, 2020.05, 2030.05, 2040.05, 2050.05, 2060.05, 2070.05, 2080.05, 2090.05, 2100.05, 2110.05, 2120.05, 2130.05, 2140.05, 2150.05, 2160.05, 2170.05, 2180.05, 2190.05, 2200.05, 2210.05, 2220.05, 2230.05, 2240.05, 2250.05, 2260.05, 2270.05, 2280.05, 2290.05, 2300.05, 2310.05, 2320.05, 2330.05, 2340.05, 2350.05, 2360.05, 2370.05, 2380.05, 2390.05, 2400.05, 2410.05, 2420.05, 2430.05, 2440.05, 2450.05, 2460.05, 2470.05, 2480.05]}
  j1: {start: 1, edges: [30.687, 70.669, 110.799, 150.772, 190.8, 230.797, 270.814, 310.788, 350.8, 390.772, 430.786, 470.757, 510.674, 550.631, 590.757, 630.726, 670.752, 710.735, 750.768, 790.753, 830.782, 870.767, 910.797, 950.783, 990.811, 1030.798, 1070.814, 1110.788, 1150.8, 1190.772, 1230.786, 1270.757, 1310.673, 1350.631, 1390.758, 1430.726, 1470.752, 1510.736, 1550.768, 1590.751, 1630.783, 1670.768, 1710.796, 1750.783, 1790.81, 1830.798, 1870.814, 1910.788, 1950.8, 1990.772, 2030.786, 2070.757, 2110.674, 2150.631, 2190.757, 2230.726, 2270.752, 2310.735, 2350.768, 2390.753, 2430.782, 2470.767]}
  k0: {start: 0, edges: [70.896, 151.314, 231.036, 311.323, 711.001, 1111.322, 1511.0, 1911.323, 2311.001]}
  k1: {start: 1, edges: [391.308, 790.997, 1191.308, 1591.004, 1991.308, 2390.997]}
  k2: {start: 0, edges: [70.976, 471.377, 871.06, 1271.377, 1671.074, 2071.377, 2471.06]}
  k3: {start: 1, edges: [71.175, 150.98, 551.147, 950.991, 1351.144, 1750.981, 2151.147]}
  k4: {start: 0, edges: [70.952, 151.481, 231.07, 631.418, 1031.069, 1431.417, 1831.06, 2231.418]}
  sel: {start: 0, edges: [32.384, 512.497, 1312.357, 2112.497]}
