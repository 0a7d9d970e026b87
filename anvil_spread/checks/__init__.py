"""Library checks with outside tools"""
