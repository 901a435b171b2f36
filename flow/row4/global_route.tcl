# Global routing

global_route -guide_file $out/row4.guide -congestion_report_file $out/congestion.rpt
