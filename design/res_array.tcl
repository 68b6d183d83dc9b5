# slots left to right: d is a dummy with both heads on vss, aK and bK the K-th segment of
# R2a and R2b from vref, rK the K-th segment of R1 from vb. R2b mirrors R2a
set res_order {
    d
    a1 a2 b9 b10 a18 b11 b8 a17 b7 a16 a15 b12 b13 a3 b6 a4 b19 a14 b5
    r1 r2
    a5 b14 a19 b4 a6 b3 a13 a12 b15 b16 a7 b17 a8 a11 b18 a10 a9 b2 b1
    d
}

# the kit generator's own step for 2.85 um segments, 0.48 um apart
set res_pitch 3.33

# length-weighted centroid of each resistor from the row's centre, in um
set res_centroid_limit 0.05
