from douse.cli import main

raise SystemExit(main())
