magic
tech ihp-sg13g2
timestamp 1700000000
<< metal1 >>
rect 0 0 50 200
rect 71 0 9#~1 200
x!Kq 0 3 <<< \\ 7
<< end >>
