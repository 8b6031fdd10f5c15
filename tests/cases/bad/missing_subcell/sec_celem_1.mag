magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 -44 768 44
rect 0 712 768 800
use sec_keeper_1 keeper0
timestamp 1700000000
transform 1 0 192 0 1 0
box 0 0 384 756
<< properties >>
string FIXED_BBOX 0 0 768 756
<< end >>
