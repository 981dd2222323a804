"""Reports measured from the committed views, compared with the kit."""
