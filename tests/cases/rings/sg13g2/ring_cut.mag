magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798039724
<< checkpaint >>
rect -186 2800 3815 2801
rect -2060 -2060 5688 2800
<< psubdiff >>
rect -60 786 1814 800
rect -60 754 -36 786
rect -60 740 1814 754
rect 1815 786 3688 800
rect 3664 754 3688 786
rect 1815 740 3688 754
rect -60 718 0 740
rect -60 22 -46 718
rect -14 22 0 718
rect -60 0 0 22
rect 3628 718 3688 740
rect 3628 22 3642 718
rect 3674 22 3688 718
rect 3628 0 3688 22
rect -60 -14 3688 0
rect -60 -46 -36 -14
rect 3664 -46 3688 -14
rect -60 -60 3688 -46
<< psubdiffcont >>
rect -36 754 1814 786
rect 1815 754 3664 786
rect -46 22 -14 718
rect 3642 22 3674 718
rect -36 -46 3664 -14
<< metal1 >>
rect -46 754 -36 786
rect 1814 754 1815 786
rect 3664 754 3674 786
rect -46 718 -14 754
rect -46 -14 -14 22
rect 3642 718 3674 754
rect 3642 -14 3674 22
rect -46 -46 -36 -14
rect 3664 -46 3674 -14
<< labels >>
flabel metal1 -46 -46 3674 -14 0 FreeSans 160 0 0 0 VSS
port 1 nsew
<< end >>
