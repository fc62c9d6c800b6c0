vphp php_l 0 pulse(0 {vddl} {{ phase.php_delay }} {{ phase.edge }} {{ phase.edge }} {{ phase.width }} {{ phase.period }})
vphn phn_l 0 pulse(0 {vddl} {{ phase.phn_delay }} {{ phase.edge }} {{ phase.edge }} {{ phase.width }} {{ phase.period }})
