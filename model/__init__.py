"""Python model of the front end's errors and noise"""
