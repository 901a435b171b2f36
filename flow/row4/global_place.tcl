# Global placement

global_placement -density 0.7
