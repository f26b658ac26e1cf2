magic
tech sky130A
magscale 1 2
timestamp 1798142446
<< checkpaint >>
rect -1360 -1360 3360 3360
<< psubdiff >>
rect -100 2067 2100 2100
rect -100 2033 -67 2067
rect -33 2033 33 2067
rect 67 2033 133 2067
rect 167 2033 233 2067
rect 267 2033 333 2067
rect 367 2033 433 2067
rect 467 2033 533 2067
rect 567 2033 633 2067
rect 667 2033 733 2067
rect 767 2033 833 2067
rect 867 2033 933 2067
rect 967 2033 1033 2067
rect 1067 2033 1133 2067
rect 1167 2033 1233 2067
rect 1267 2033 1333 2067
rect 1367 2033 1433 2067
rect 1467 2033 1533 2067
rect 1567 2033 1633 2067
rect 1667 2033 1733 2067
rect 1767 2033 1833 2067
rect 1867 2033 1933 2067
rect 1967 2033 2033 2067
rect 2067 2033 2100 2067
rect -100 2000 2100 2033
rect -100 1967 0 2000
rect -100 1933 -67 1967
rect -33 1933 0 1967
rect -100 1867 0 1933
rect -100 1833 -67 1867
rect -33 1833 0 1867
rect -100 1767 0 1833
rect -100 1733 -67 1767
rect -33 1733 0 1767
rect -100 1667 0 1733
rect -100 1633 -67 1667
rect -33 1633 0 1667
rect -100 1567 0 1633
rect -100 1533 -67 1567
rect -33 1533 0 1567
rect -100 1467 0 1533
rect -100 1433 -67 1467
rect -33 1433 0 1467
rect -100 1367 0 1433
rect -100 1333 -67 1367
rect -33 1333 0 1367
rect -100 1267 0 1333
rect -100 1233 -67 1267
rect -33 1233 0 1267
rect -100 1167 0 1233
rect -100 1133 -67 1167
rect -33 1133 0 1167
rect -100 1067 0 1133
rect -100 1033 -67 1067
rect -33 1033 0 1067
rect -100 967 0 1033
rect -100 933 -67 967
rect -33 933 0 967
rect -100 867 0 933
rect -100 833 -67 867
rect -33 833 0 867
rect -100 767 0 833
rect -100 733 -67 767
rect -33 733 0 767
rect -100 667 0 733
rect -100 633 -67 667
rect -33 633 0 667
rect -100 567 0 633
rect -100 533 -67 567
rect -33 533 0 567
rect -100 467 0 533
rect -100 433 -67 467
rect -33 433 0 467
rect -100 367 0 433
rect -100 333 -67 367
rect -33 333 0 367
rect -100 267 0 333
rect -100 233 -67 267
rect -33 233 0 267
rect -100 167 0 233
rect -100 133 -67 167
rect -33 133 0 167
rect -100 67 0 133
rect -100 33 -67 67
rect -33 33 0 67
rect -100 0 0 33
rect 2000 1967 2100 2000
rect 2000 1933 2033 1967
rect 2067 1933 2100 1967
rect 2000 1867 2100 1933
rect 2000 1833 2033 1867
rect 2067 1833 2100 1867
rect 2000 1767 2100 1833
rect 2000 1733 2033 1767
rect 2067 1733 2100 1767
rect 2000 1667 2100 1733
rect 2000 1633 2033 1667
rect 2067 1633 2100 1667
rect 2000 1567 2100 1633
rect 2000 1533 2033 1567
rect 2067 1533 2100 1567
rect 2000 1467 2100 1533
rect 2000 1433 2033 1467
rect 2067 1433 2100 1467
rect 2000 1367 2100 1433
rect 2000 1333 2033 1367
rect 2067 1333 2100 1367
rect 2000 1267 2100 1333
rect 2000 1233 2033 1267
rect 2067 1233 2100 1267
rect 2000 1167 2100 1233
rect 2000 1133 2033 1167
rect 2067 1133 2100 1167
rect 2000 1067 2100 1133
rect 2000 1033 2033 1067
rect 2067 1033 2100 1067
rect 2000 967 2100 1033
rect 2000 933 2033 967
rect 2067 933 2100 967
rect 2000 867 2100 933
rect 2000 833 2033 867
rect 2067 833 2100 867
rect 2000 767 2100 833
rect 2000 733 2033 767
rect 2067 733 2100 767
rect 2000 667 2100 733
rect 2000 633 2033 667
rect 2067 633 2100 667
rect 2000 567 2100 633
rect 2000 533 2033 567
rect 2067 533 2100 567
rect 2000 467 2100 533
rect 2000 433 2033 467
rect 2067 433 2100 467
rect 2000 367 2100 433
rect 2000 333 2033 367
rect 2067 333 2100 367
rect 2000 267 2100 333
rect 2000 233 2033 267
rect 2067 233 2100 267
rect 2000 167 2100 233
rect 2000 133 2033 167
rect 2067 133 2100 167
rect 2000 67 2100 133
rect 2000 33 2033 67
rect 2067 33 2100 67
rect 2000 0 2100 33
rect -100 -33 2100 0
rect -100 -67 -67 -33
rect -33 -67 33 -33
rect 67 -67 133 -33
rect 167 -67 233 -33
rect 267 -67 333 -33
rect 367 -67 433 -33
rect 467 -67 533 -33
rect 567 -67 633 -33
rect 667 -67 733 -33
rect 767 -67 833 -33
rect 867 -67 933 -33
rect 967 -67 1033 -33
rect 1067 -67 1133 -33
rect 1167 -67 1233 -33
rect 1267 -67 1333 -33
rect 1367 -67 1433 -33
rect 1467 -67 1533 -33
rect 1567 -67 1633 -33
rect 1667 -67 1733 -33
rect 1767 -67 1833 -33
rect 1867 -67 1933 -33
rect 1967 -67 2033 -33
rect 2067 -67 2100 -33
rect -100 -100 2100 -67
<< psubdiffcont >>
rect -67 2033 -33 2067
rect 33 2033 67 2067
rect 133 2033 167 2067
rect 233 2033 267 2067
rect 333 2033 367 2067
rect 433 2033 467 2067
rect 533 2033 567 2067
rect 633 2033 667 2067
rect 733 2033 767 2067
rect 833 2033 867 2067
rect 933 2033 967 2067
rect 1033 2033 1067 2067
rect 1133 2033 1167 2067
rect 1233 2033 1267 2067
rect 1333 2033 1367 2067
rect 1433 2033 1467 2067
rect 1533 2033 1567 2067
rect 1633 2033 1667 2067
rect 1733 2033 1767 2067
rect 1833 2033 1867 2067
rect 1933 2033 1967 2067
rect 2033 2033 2067 2067
rect -67 1933 -33 1967
rect -67 1833 -33 1867
rect -67 1733 -33 1767
rect -67 1633 -33 1667
rect -67 1533 -33 1567
rect -67 1433 -33 1467
rect -67 1333 -33 1367
rect -67 1233 -33 1267
rect -67 1133 -33 1167
rect -67 1033 -33 1067
rect -67 933 -33 967
rect -67 833 -33 867
rect -67 733 -33 767
rect -67 633 -33 667
rect -67 533 -33 567
rect -67 433 -33 467
rect -67 333 -33 367
rect -67 233 -33 267
rect -67 133 -33 167
rect -67 33 -33 67
rect 2033 1933 2067 1967
rect 2033 1833 2067 1867
rect 2033 1733 2067 1767
rect 2033 1633 2067 1667
rect 2033 1533 2067 1567
rect 2033 1433 2067 1467
rect 2033 1333 2067 1367
rect 2033 1233 2067 1267
rect 2033 1133 2067 1167
rect 2033 1033 2067 1067
rect 2033 933 2067 967
rect 2033 833 2067 867
rect 2033 733 2067 767
rect 2033 633 2067 667
rect 2033 533 2067 567
rect 2033 433 2067 467
rect 2033 333 2067 367
rect 2033 233 2067 267
rect 2033 133 2067 167
rect 2033 33 2067 67
rect -67 -67 -33 -33
rect 33 -67 67 -33
rect 133 -67 167 -33
rect 233 -67 267 -33
rect 333 -67 367 -33
rect 433 -67 467 -33
rect 533 -67 567 -33
rect 633 -67 667 -33
rect 733 -67 767 -33
rect 833 -67 867 -33
rect 933 -67 967 -33
rect 1033 -67 1067 -33
rect 1133 -67 1167 -33
rect 1233 -67 1267 -33
rect 1333 -67 1367 -33
rect 1433 -67 1467 -33
rect 1533 -67 1567 -33
rect 1633 -67 1667 -33
rect 1733 -67 1767 -33
rect 1833 -67 1867 -33
rect 1933 -67 1967 -33
rect 2033 -67 2067 -33
<< locali >>
rect -100 2067 2100 2100
rect -100 2033 -67 2067
rect -33 2033 33 2067
rect 67 2033 133 2067
rect 167 2033 233 2067
rect 267 2033 333 2067
rect 367 2033 433 2067
rect 467 2033 533 2067
rect 567 2033 633 2067
rect 667 2033 733 2067
rect 767 2033 833 2067
rect 867 2033 933 2067
rect 967 2033 1033 2067
rect 1067 2033 1133 2067
rect 1167 2033 1233 2067
rect 1267 2033 1333 2067
rect 1367 2033 1433 2067
rect 1467 2033 1533 2067
rect 1567 2033 1633 2067
rect 1667 2033 1733 2067
rect 1767 2033 1833 2067
rect 1867 2033 1933 2067
rect 1967 2033 2033 2067
rect 2067 2033 2100 2067
rect -100 2000 2100 2033
rect -100 1967 0 2000
rect -100 1933 -67 1967
rect -33 1933 0 1967
rect -100 1867 0 1933
rect -100 1833 -67 1867
rect -33 1833 0 1867
rect -100 1767 0 1833
rect -100 1733 -67 1767
rect -33 1733 0 1767
rect -100 1667 0 1733
rect -100 1633 -67 1667
rect -33 1633 0 1667
rect -100 1567 0 1633
rect -100 1533 -67 1567
rect -33 1533 0 1567
rect -100 1467 0 1533
rect -100 1433 -67 1467
rect -33 1433 0 1467
rect -100 1367 0 1433
rect -100 1333 -67 1367
rect -33 1333 0 1367
rect -100 1267 0 1333
rect -100 1233 -67 1267
rect -33 1233 0 1267
rect -100 1167 0 1233
rect -100 1133 -67 1167
rect -33 1133 0 1167
rect -100 1067 0 1133
rect -100 1033 -67 1067
rect -33 1033 0 1067
rect -100 967 0 1033
rect -100 933 -67 967
rect -33 933 0 967
rect -100 867 0 933
rect -100 833 -67 867
rect -33 833 0 867
rect -100 767 0 833
rect -100 733 -67 767
rect -33 733 0 767
rect -100 667 0 733
rect -100 633 -67 667
rect -33 633 0 667
rect -100 567 0 633
rect -100 533 -67 567
rect -33 533 0 567
rect -100 467 0 533
rect -100 433 -67 467
rect -33 433 0 467
rect -100 367 0 433
rect -100 333 -67 367
rect -33 333 0 367
rect -100 267 0 333
rect -100 233 -67 267
rect -33 233 0 267
rect -100 167 0 233
rect -100 133 -67 167
rect -33 133 0 167
rect -100 67 0 133
rect -100 33 -67 67
rect -33 33 0 67
rect -100 0 0 33
rect 2000 1967 2100 2000
rect 2000 1933 2033 1967
rect 2067 1933 2100 1967
rect 2000 1867 2100 1933
rect 2000 1833 2033 1867
rect 2067 1833 2100 1867
rect 2000 1767 2100 1833
rect 2000 1733 2033 1767
rect 2067 1733 2100 1767
rect 2000 1667 2100 1733
rect 2000 1633 2033 1667
rect 2067 1633 2100 1667
rect 2000 1567 2100 1633
rect 2000 1533 2033 1567
rect 2067 1533 2100 1567
rect 2000 1467 2100 1533
rect 2000 1433 2033 1467
rect 2067 1433 2100 1467
rect 2000 1367 2100 1433
rect 2000 1333 2033 1367
rect 2067 1333 2100 1367
rect 2000 1267 2100 1333
rect 2000 1233 2033 1267
rect 2067 1233 2100 1267
rect 2000 1167 2100 1233
rect 2000 1133 2033 1167
rect 2067 1133 2100 1167
rect 2000 1067 2100 1133
rect 2000 1033 2033 1067
rect 2067 1033 2100 1067
rect 2000 967 2100 1033
rect 2000 933 2033 967
rect 2067 933 2100 967
rect 2000 867 2100 933
rect 2000 833 2033 867
rect 2067 833 2100 867
rect 2000 767 2100 833
rect 2000 733 2033 767
rect 2067 733 2100 767
rect 2000 667 2100 733
rect 2000 633 2033 667
rect 2067 633 2100 667
rect 2000 567 2100 633
rect 2000 533 2033 567
rect 2067 533 2100 567
rect 2000 467 2100 533
rect 2000 433 2033 467
rect 2067 433 2100 467
rect 2000 367 2100 433
rect 2000 333 2033 367
rect 2067 333 2100 367
rect 2000 267 2100 333
rect 2000 233 2033 267
rect 2067 233 2100 267
rect 2000 167 2100 233
rect 2000 133 2033 167
rect 2067 133 2100 167
rect 2000 67 2100 133
rect 2000 33 2033 67
rect 2067 33 2100 67
rect 2000 0 2100 33
rect -100 -33 2100 0
rect -100 -67 -67 -33
rect -33 -67 33 -33
rect 67 -67 133 -33
rect 167 -67 233 -33
rect 267 -67 333 -33
rect 367 -67 433 -33
rect 467 -67 533 -33
rect 567 -67 633 -33
rect 667 -67 733 -33
rect 767 -67 833 -33
rect 867 -67 933 -33
rect 967 -67 1033 -33
rect 1067 -67 1133 -33
rect 1167 -67 1233 -33
rect 1267 -67 1333 -33
rect 1367 -67 1433 -33
rect 1467 -67 1533 -33
rect 1567 -67 1633 -33
rect 1667 -67 1733 -33
rect 1767 -67 1833 -33
rect 1867 -67 1933 -33
rect 1967 -67 2033 -33
rect 2067 -67 2100 -33
rect -100 -100 2100 -67
<< viali >>
rect -67 2033 -33 2067
rect 33 2033 67 2067
rect 133 2033 167 2067
rect 233 2033 267 2067
rect 333 2033 367 2067
rect 433 2033 467 2067
rect 533 2033 567 2067
rect 633 2033 667 2067
rect 733 2033 767 2067
rect 833 2033 867 2067
rect 933 2033 967 2067
rect 1033 2033 1067 2067
rect 1133 2033 1167 2067
rect 1233 2033 1267 2067
rect 1333 2033 1367 2067
rect 1433 2033 1467 2067
rect 1533 2033 1567 2067
rect 1633 2033 1667 2067
rect 1733 2033 1767 2067
rect 1833 2033 1867 2067
rect 1933 2033 1967 2067
rect 2033 2033 2067 2067
rect -67 1933 -33 1967
rect -67 1833 -33 1867
rect -67 1733 -33 1767
rect -67 1633 -33 1667
rect -67 1533 -33 1567
rect -67 1433 -33 1467
rect -67 1333 -33 1367
rect -67 1233 -33 1267
rect -67 1133 -33 1167
rect -67 1033 -33 1067
rect -67 933 -33 967
rect -67 833 -33 867
rect -67 733 -33 767
rect -67 633 -33 667
rect -67 533 -33 567
rect -67 433 -33 467
rect -67 333 -33 367
rect -67 233 -33 267
rect -67 133 -33 167
rect -67 33 -33 67
rect 2033 1933 2067 1967
rect 2033 1833 2067 1867
rect 2033 1733 2067 1767
rect 2033 1633 2067 1667
rect 2033 1533 2067 1567
rect 2033 1433 2067 1467
rect 2033 1333 2067 1367
rect 2033 1233 2067 1267
rect 2033 1133 2067 1167
rect 2033 1033 2067 1067
rect 2033 933 2067 967
rect 2033 833 2067 867
rect 2033 733 2067 767
rect 2033 633 2067 667
rect 2033 533 2067 567
rect 2033 433 2067 467
rect 2033 333 2067 367
rect 2033 233 2067 267
rect 2033 133 2067 167
rect 2033 33 2067 67
rect -67 -67 -33 -33
rect 33 -67 67 -33
rect 133 -67 167 -33
rect 233 -67 267 -33
rect 333 -67 367 -33
rect 433 -67 467 -33
rect 533 -67 567 -33
rect 633 -67 667 -33
rect 733 -67 767 -33
rect 833 -67 867 -33
rect 933 -67 967 -33
rect 1033 -67 1067 -33
rect 1133 -67 1167 -33
rect 1233 -67 1267 -33
rect 1333 -67 1367 -33
rect 1433 -67 1467 -33
rect 1533 -67 1567 -33
rect 1633 -67 1667 -33
rect 1733 -67 1767 -33
rect 1833 -67 1867 -33
rect 1933 -67 1967 -33
rect 2033 -67 2067 -33
<< metal1 >>
rect -100 2067 2100 2100
rect -100 2033 -67 2067
rect -33 2033 33 2067
rect 67 2033 133 2067
rect 167 2033 233 2067
rect 267 2033 333 2067
rect 367 2033 433 2067
rect 467 2033 533 2067
rect 567 2033 633 2067
rect 667 2033 733 2067
rect 767 2033 833 2067
rect 867 2033 933 2067
rect 967 2033 1033 2067
rect 1067 2033 1133 2067
rect 1167 2033 1233 2067
rect 1267 2033 1333 2067
rect 1367 2033 1433 2067
rect 1467 2033 1533 2067
rect 1567 2033 1633 2067
rect 1667 2033 1733 2067
rect 1767 2033 1833 2067
rect 1867 2033 1933 2067
rect 1967 2033 2033 2067
rect 2067 2033 2100 2067
rect -100 2000 2100 2033
rect -100 1967 0 2000
rect -100 1933 -67 1967
rect -33 1933 0 1967
rect -100 1867 0 1933
rect -100 1833 -67 1867
rect -33 1833 0 1867
rect -100 1767 0 1833
rect -100 1733 -67 1767
rect -33 1733 0 1767
rect -100 1667 0 1733
rect -100 1633 -67 1667
rect -33 1633 0 1667
rect -100 1567 0 1633
rect -100 1533 -67 1567
rect -33 1533 0 1567
rect -100 1467 0 1533
rect -100 1433 -67 1467
rect -33 1433 0 1467
rect -100 1367 0 1433
rect -100 1333 -67 1367
rect -33 1333 0 1367
rect -100 1267 0 1333
rect -100 1233 -67 1267
rect -33 1233 0 1267
rect -100 1167 0 1233
rect -100 1133 -67 1167
rect -33 1133 0 1167
rect -100 1067 0 1133
rect -100 1033 -67 1067
rect -33 1033 0 1067
rect -100 967 0 1033
rect -100 933 -67 967
rect -33 933 0 967
rect -100 867 0 933
rect -100 833 -67 867
rect -33 833 0 867
rect -100 767 0 833
rect -100 733 -67 767
rect -33 733 0 767
rect -100 667 0 733
rect -100 633 -67 667
rect -33 633 0 667
rect -100 567 0 633
rect -100 533 -67 567
rect -33 533 0 567
rect -100 467 0 533
rect -100 433 -67 467
rect -33 433 0 467
rect -100 367 0 433
rect -100 333 -67 367
rect -33 333 0 367
rect -100 267 0 333
rect -100 233 -67 267
rect -33 233 0 267
rect -100 167 0 233
rect -100 133 -67 167
rect -33 133 0 167
rect -100 67 0 133
rect -100 33 -67 67
rect -33 33 0 67
rect -100 0 0 33
rect 2000 1967 2100 2000
rect 2000 1933 2033 1967
rect 2067 1933 2100 1967
rect 2000 1867 2100 1933
rect 2000 1833 2033 1867
rect 2067 1833 2100 1867
rect 2000 1767 2100 1833
rect 2000 1733 2033 1767
rect 2067 1733 2100 1767
rect 2000 1667 2100 1733
rect 2000 1633 2033 1667
rect 2067 1633 2100 1667
rect 2000 1567 2100 1633
rect 2000 1533 2033 1567
rect 2067 1533 2100 1567
rect 2000 1467 2100 1533
rect 2000 1433 2033 1467
rect 2067 1433 2100 1467
rect 2000 1367 2100 1433
rect 2000 1333 2033 1367
rect 2067 1333 2100 1367
rect 2000 1267 2100 1333
rect 2000 1233 2033 1267
rect 2067 1233 2100 1267
rect 2000 1167 2100 1233
rect 2000 1133 2033 1167
rect 2067 1133 2100 1167
rect 2000 1067 2100 1133
rect 2000 1033 2033 1067
rect 2067 1033 2100 1067
rect 2000 967 2100 1033
rect 2000 933 2033 967
rect 2067 933 2100 967
rect 2000 867 2100 933
rect 2000 833 2033 867
rect 2067 833 2100 867
rect 2000 767 2100 833
rect 2000 733 2033 767
rect 2067 733 2100 767
rect 2000 667 2100 733
rect 2000 633 2033 667
rect 2067 633 2100 667
rect 2000 567 2100 633
rect 2000 533 2033 567
rect 2067 533 2100 567
rect 2000 467 2100 533
rect 2000 433 2033 467
rect 2067 433 2100 467
rect 2000 367 2100 433
rect 2000 333 2033 367
rect 2067 333 2100 367
rect 2000 267 2100 333
rect 2000 233 2033 267
rect 2067 233 2100 267
rect 2000 167 2100 233
rect 2000 133 2033 167
rect 2067 133 2100 167
rect 2000 67 2100 133
rect 2000 33 2033 67
rect 2067 33 2100 67
rect 2000 0 2100 33
rect -100 -33 2100 0
rect -100 -67 -67 -33
rect -33 -67 33 -33
rect 67 -67 133 -33
rect 167 -67 233 -33
rect 267 -67 333 -33
rect 367 -67 433 -33
rect 467 -67 533 -33
rect 567 -67 633 -33
rect 667 -67 733 -33
rect 767 -67 833 -33
rect 867 -67 933 -33
rect 967 -67 1033 -33
rect 1067 -67 1133 -33
rect 1167 -67 1233 -33
rect 1267 -67 1333 -33
rect 1367 -67 1433 -33
rect 1467 -67 1533 -33
rect 1567 -67 1633 -33
rect 1667 -67 1733 -33
rect 1767 -67 1833 -33
rect 1867 -67 1933 -33
rect 1967 -67 2033 -33
rect 2067 -67 2100 -33
rect -100 -100 2100 -67
<< labels >>
rlabel metal1 -100 -100 0 0 0 RING
port 1 nsew
<< end >>
