* panel column: ten sections of 650 ohm and 3.5 pF; it is outside the IP, so its elements are ideal
.subckt panel near far
R1 near n1 650
C1 n1 0 3.5p
R2 n1 n2 650
C2 n2 0 3.5p
R3 n2 n3 650
C3 n3 0 3.5p
R4 n3 n4 650
C4 n4 0 3.5p
R5 n4 n5 650
C5 n5 0 3.5p
R6 n5 n6 650
C6 n6 0 3.5p
R7 n6 n7 650
C7 n7 0 3.5p
R8 n7 n8 650
C8 n8 0 3.5p
R9 n8 n9 650
C9 n9 0 3.5p
R10 n9 far 650
C10 far 0 3.5p
.ends

* the eight columns of a slice
.subckt panels8 col1 col2 col3 col4 col5 col6 col7 col8 far1 far2 far3 far4 far5 far6 far7 far8
Xp1 col1 far1 panel
Xp2 col2 far2 panel
Xp3 col3 far3 panel
Xp4 col4 far4 panel
Xp5 col5 far5 panel
Xp6 col6 far6 panel
Xp7 col7 far7 panel
Xp8 col8 far8 panel
.ends
