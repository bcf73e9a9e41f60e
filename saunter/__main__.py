from saunter.cli import main

raise SystemExit(main())
