"""Loop model of lobbyclock"""
