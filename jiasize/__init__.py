"""jiasize"""
