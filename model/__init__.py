# Behavioural model of the boundswing stage and its bench
