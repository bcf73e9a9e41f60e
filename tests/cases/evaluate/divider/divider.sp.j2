* {{ title }}
.subckt divider top mid bottom
R1 top mid {{ upper.r }} tc1={{ upper.tc }}
R2 mid bottom {{ lower.r }}
.ends divider
