"""Layout generators and checks"""
