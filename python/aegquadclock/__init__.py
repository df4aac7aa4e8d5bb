"""aegquadclock models and measurements"""
