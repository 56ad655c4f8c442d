# Receive lane model and measurements
