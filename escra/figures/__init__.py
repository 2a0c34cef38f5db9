"""Hand figures held against the kit and the sign-off runs"""
