CENTAM hit path bench: se to the match flags and the wake outputs through sixteen sense latches

* Event k starts at 1 ns + 4 ns k with the matchlines precharged. Misses fall from 0.3 ns to
* 0.6 ns, se rises at 1.0 ns and falls at 3.0 ns, and pre_b is low from 3.2 ns to 3.8 ns.
* Event 0 clears every flag. The flag words are, in order:
* 0000 0001 0000 8000 0000 8000 0020 0400 0008 1000 0002 0004
* 0010 0100 0003 8001 0300 c000 ffff 0000 ffff 8000 0001 0000

* supply
Vvdd vdd 0 {vdd}

* se and pre_b through kit buffers
Vse se_in 0 pwl(0n 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd}
+ 12n {vdd} 12.05n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0 18n 0 18.05n {vdd} 20n {vdd} 20.05n
+ 0 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0 30n 0 30.05n
+ {vdd} 32n {vdd} 32.05n 0 34n 0 34.05n {vdd} 36n {vdd} 36.05n 0 38n 0 38.05n {vdd} 40n {vdd}
+ 40.05n 0 42n 0 42.05n {vdd} 44n {vdd} 44.05n 0 46n 0 46.05n {vdd} 48n {vdd} 48.05n 0 50n 0
+ 50.05n {vdd} 52n {vdd} 52.05n 0 54n 0 54.05n {vdd} 56n {vdd} 56.05n 0 58n 0 58.05n {vdd} 60n
+ {vdd} 60.05n 0 62n 0 62.05n {vdd} 64n {vdd} 64.05n 0 66n 0 66.05n {vdd} 68n {vdd} 68.05n 0
+ 70n 0 70.05n {vdd} 72n {vdd} 72.05n 0 74n 0 74.05n {vdd} 76n {vdd} 76.05n 0 78n 0 78.05n
+ {vdd} 80n {vdd} 80.05n 0 82n 0 82.05n {vdd} 84n {vdd} 84.05n 0 86n 0 86.05n {vdd} 88n {vdd}
+ 88.05n 0 90n 0 90.05n {vdd} 92n {vdd} 92.05n 0 94n 0 94.05n {vdd} 96n {vdd} 96.05n 0)
xse se se_in vdd 0 sg13g2_buf_4
Cse se 0 10f
Vpre pre_b_in 0 pwl(0n 0 1n 0 1.05n {vdd} 4.2n {vdd} 4.25n 0 4.8n 0 4.85n {vdd} 8.2n {vdd} 8.25n 0 8.8n 0 8.85n
+ {vdd} 12.2n {vdd} 12.25n 0 12.8n 0 12.85n {vdd} 16.2n {vdd} 16.25n 0 16.8n 0 16.85n {vdd}
+ 20.2n {vdd} 20.25n 0 20.8n 0 20.85n {vdd} 24.2n {vdd} 24.25n 0 24.8n 0 24.85n {vdd} 28.2n
+ {vdd} 28.25n 0 28.8n 0 28.85n {vdd} 32.2n {vdd} 32.25n 0 32.8n 0 32.85n {vdd} 36.2n {vdd}
+ 36.25n 0 36.8n 0 36.85n {vdd} 40.2n {vdd} 40.25n 0 40.8n 0 40.85n {vdd} 44.2n {vdd} 44.25n 0
+ 44.8n 0 44.85n {vdd} 48.2n {vdd} 48.25n 0 48.8n 0 48.85n {vdd} 52.2n {vdd} 52.25n 0 52.8n 0
+ 52.85n {vdd} 56.2n {vdd} 56.25n 0 56.8n 0 56.85n {vdd} 60.2n {vdd} 60.25n 0 60.8n 0 60.85n
+ {vdd} 64.2n {vdd} 64.25n 0 64.8n 0 64.85n {vdd} 68.2n {vdd} 68.25n 0 68.8n 0 68.85n {vdd}
+ 72.2n {vdd} 72.25n 0 72.8n 0 72.85n {vdd} 76.2n {vdd} 76.25n 0 76.8n 0 76.85n {vdd} 80.2n
+ {vdd} 80.25n 0 80.8n 0 80.85n {vdd} 84.2n {vdd} 84.25n 0 84.8n 0 84.85n {vdd} 88.2n {vdd}
+ 88.25n 0 88.8n 0 88.85n {vdd} 92.2n {vdd} 92.25n 0 92.8n 0 92.85n {vdd} 96.2n {vdd} 96.25n 0
+ 96.8n 0 96.85n {vdd})
xpre pre_b pre_b_in vdd 0 sg13g2_buf_4
Vclr clr 0 0
Vfrst frst 0 0

* matchlines, hits held at vdd
Vml0 ml0 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 9.3n {vdd} 9.6n 0 12.3n 0 12.6n {vdd} 13.3n
+ {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n 0 20.6n {vdd} 21.3n {vdd} 21.6n 0
+ 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd} 29.3n {vdd} 29.6n 0 32.3n 0 32.6n
+ {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd} 37.6n 0 40.3n 0 40.6n {vdd} 41.3n
+ {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n 0 48.6n {vdd} 49.3n {vdd} 49.6n 0
+ 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n
+ {vdd} 69.3n {vdd} 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n
+ {vdd} 85.6n 0 88.3n 0 88.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml1 ml1 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n
+ 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd}
+ 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd} 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd}
+ 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n
+ 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml2 ml2 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n
+ 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd}
+ 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd}
+ 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml3 ml3 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 37.3n {vdd} 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd}
+ 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n
+ 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd}
+ 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd}
+ 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml4 ml4 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd}
+ 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd}
+ 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml5 ml5 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd}
+ 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd} 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd}
+ 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n
+ 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd}
+ 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd}
+ 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml6 ml6 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd}
+ 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd} 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd}
+ 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd} 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n
+ 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd}
+ 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml7 ml7 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd}
+ 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd} 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd}
+ 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd} 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n
+ 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd}
+ 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml8 ml8 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd}
+ 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 69.3n {vdd} 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd}
+ 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n
+ 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml9 ml9 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd}
+ 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd} 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 69.3n {vdd}
+ 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml10 ml10 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd} 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd}
+ 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n
+ 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd}
+ 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd}
+ 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml11 ml11 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd}
+ 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd} 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd}
+ 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd} 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n
+ 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd}
+ 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml12 ml12 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 41.3n {vdd}
+ 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n
+ 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd}
+ 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd}
+ 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml13 ml13 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd}
+ 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd} 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd}
+ 65.6n 0 68.3n 0 68.6n {vdd} 69.3n {vdd} 69.6n 0 72.3n 0 72.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n
+ 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd}
+ 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml14 ml14 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 13.3n {vdd} 13.6n 0 16.3n 0 16.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n
+ 0 20.6n {vdd} 21.3n {vdd} 21.6n 0 24.3n 0 24.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n 0 28.6n {vdd}
+ 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd} 37.3n {vdd}
+ 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd} 45.6n 0 48.3n
+ 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n 0 56.6n {vdd}
+ 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd} 61.3n {vdd} 61.6n 0 64.3n 0 64.6n {vdd} 65.3n {vdd}
+ 65.6n 0 68.3n 0 68.6n {vdd} 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 85.3n {vdd} 85.6n 0 88.3n
+ 0 88.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd} 93.6n 0 96.3n 0 96.6n {vdd})
Vml15 ml15 0 pwl(0n {vdd} 1.3n {vdd} 1.6n 0 4.3n 0 4.6n {vdd} 5.3n {vdd} 5.6n 0 8.3n 0 8.6n {vdd} 9.3n {vdd}
+ 9.6n 0 12.3n 0 12.6n {vdd} 17.3n {vdd} 17.6n 0 20.3n 0 20.6n {vdd} 25.3n {vdd} 25.6n 0 28.3n
+ 0 28.6n {vdd} 29.3n {vdd} 29.6n 0 32.3n 0 32.6n {vdd} 33.3n {vdd} 33.6n 0 36.3n 0 36.6n {vdd}
+ 37.3n {vdd} 37.6n 0 40.3n 0 40.6n {vdd} 41.3n {vdd} 41.6n 0 44.3n 0 44.6n {vdd} 45.3n {vdd}
+ 45.6n 0 48.3n 0 48.6n {vdd} 49.3n {vdd} 49.6n 0 52.3n 0 52.6n {vdd} 53.3n {vdd} 53.6n 0 56.3n
+ 0 56.6n {vdd} 57.3n {vdd} 57.6n 0 60.3n 0 60.6n {vdd} 65.3n {vdd} 65.6n 0 68.3n 0 68.6n {vdd}
+ 77.3n {vdd} 77.6n 0 80.3n 0 80.6n {vdd} 89.3n {vdd} 89.6n 0 92.3n 0 92.6n {vdd} 93.3n {vdd}
+ 93.6n 0 96.3n 0 96.6n {vdd})

* sense latches and encoder as in the macro
xsa15 ml15 pre_b se clr frst match15 vdd 0 sense_latch
xsa14 ml14 pre_b se clr frst match14 vdd 0 sense_latch
xsa13 ml13 pre_b se clr frst match13 vdd 0 sense_latch
xsa12 ml12 pre_b se clr frst match12 vdd 0 sense_latch
xsa11 ml11 pre_b se clr frst match11 vdd 0 sense_latch
xsa10 ml10 pre_b se clr frst match10 vdd 0 sense_latch
xsa9 ml9 pre_b se clr frst match9 vdd 0 sense_latch
xsa8 ml8 pre_b se clr frst match8 vdd 0 sense_latch
xsa7 ml7 pre_b se clr frst match7 vdd 0 sense_latch
xsa6 ml6 pre_b se clr frst match6 vdd 0 sense_latch
xsa5 ml5 pre_b se clr frst match5 vdd 0 sense_latch
xsa4 ml4 pre_b se clr frst match4 vdd 0 sense_latch
xsa3 ml3 pre_b se clr frst match3 vdd 0 sense_latch
xsa2 ml2 pre_b se clr frst match2 vdd 0 sense_latch
xsa1 ml1 pre_b se clr frst match1 vdd 0 sense_latch
xsa0 ml0 pre_b se clr frst match0 vdd 0 sense_latch
xenc match15 match14 match13 match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0
+ hit addr3 addr2 addr1 addr0 multi vdd 0 hit_encoder

* pin loads, a buf_2 input, 20 fF and the sleep clamp drain, and on each flag its 10 fF of wire
* from the latch across the decoder to the encoder (wire_loads)
xmatch0pin match0pin match0 vdd 0 sg13g2_buf_2
Cmatch0 match0 0 20f
XMmatch0clamp match0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch0wire match0 0 10f
xmatch1pin match1pin match1 vdd 0 sg13g2_buf_2
Cmatch1 match1 0 20f
XMmatch1clamp match1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch1wire match1 0 10f
xmatch2pin match2pin match2 vdd 0 sg13g2_buf_2
Cmatch2 match2 0 20f
XMmatch2clamp match2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch2wire match2 0 10f
xmatch3pin match3pin match3 vdd 0 sg13g2_buf_2
Cmatch3 match3 0 20f
XMmatch3clamp match3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch3wire match3 0 10f
xmatch4pin match4pin match4 vdd 0 sg13g2_buf_2
Cmatch4 match4 0 20f
XMmatch4clamp match4 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch4wire match4 0 10f
xmatch5pin match5pin match5 vdd 0 sg13g2_buf_2
Cmatch5 match5 0 20f
XMmatch5clamp match5 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch5wire match5 0 10f
xmatch6pin match6pin match6 vdd 0 sg13g2_buf_2
Cmatch6 match6 0 20f
XMmatch6clamp match6 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch6wire match6 0 10f
xmatch7pin match7pin match7 vdd 0 sg13g2_buf_2
Cmatch7 match7 0 20f
XMmatch7clamp match7 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch7wire match7 0 10f
xmatch8pin match8pin match8 vdd 0 sg13g2_buf_2
Cmatch8 match8 0 20f
XMmatch8clamp match8 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch8wire match8 0 10f
xmatch9pin match9pin match9 vdd 0 sg13g2_buf_2
Cmatch9 match9 0 20f
XMmatch9clamp match9 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch9wire match9 0 10f
xmatch10pin match10pin match10 vdd 0 sg13g2_buf_2
Cmatch10 match10 0 20f
XMmatch10clamp match10 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch10wire match10 0 10f
xmatch11pin match11pin match11 vdd 0 sg13g2_buf_2
Cmatch11 match11 0 20f
XMmatch11clamp match11 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch11wire match11 0 10f
xmatch12pin match12pin match12 vdd 0 sg13g2_buf_2
Cmatch12 match12 0 20f
XMmatch12clamp match12 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch12wire match12 0 10f
xmatch13pin match13pin match13 vdd 0 sg13g2_buf_2
Cmatch13 match13 0 20f
XMmatch13clamp match13 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch13wire match13 0 10f
xmatch14pin match14pin match14 vdd 0 sg13g2_buf_2
Cmatch14 match14 0 20f
XMmatch14clamp match14 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch14wire match14 0 10f
xmatch15pin match15pin match15 vdd 0 sg13g2_buf_2
Cmatch15 match15 0 20f
XMmatch15clamp match15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cmatch15wire match15 0 10f
xhitpin hitpin hit vdd 0 sg13g2_buf_2
Chit hit 0 20f
XMhitclamp hit 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr0pin addr0pin addr0 vdd 0 sg13g2_buf_2
Caddr0 addr0 0 20f
XMaddr0clamp addr0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr1pin addr1pin addr1 vdd 0 sg13g2_buf_2
Caddr1 addr1 0 20f
XMaddr1clamp addr1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr2pin addr2pin addr2 vdd 0 sg13g2_buf_2
Caddr2 addr2 0 20f
XMaddr2clamp addr2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr3pin addr3pin addr3 vdd 0 sg13g2_buf_2
Caddr3 addr3 0 20f
XMaddr3clamp addr3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmultipin multipin multi vdd 0 sg13g2_buf_2
Cmulti multi 0 20f
XMmulticlamp multi 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
set num_threads=1
save vdd se match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 hit addr0 addr1 addr2 addr3 multi
tran 2p 97n 0 10p
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata hit_path.txt v(vdd) v(se) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(multi)
.endc

.end
