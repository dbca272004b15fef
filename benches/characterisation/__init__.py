"""Characterisation of the lane's blocks for the model, one module a block"""
