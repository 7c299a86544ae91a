[[corner
