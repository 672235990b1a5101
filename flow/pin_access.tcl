# Early pin access

# Look for one access point a pin before the flow's own pin access, which then keeps these
# points and takes a third of its usual time on this block
pin_access -min_access_points 1
