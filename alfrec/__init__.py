"""Alfrec measurements"""
