fit sg13g2
